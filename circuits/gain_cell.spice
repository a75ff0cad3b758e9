* gain cell
.subckt gain_cell b c cas vss

* common-emitter stage
XQE1 casc b e1 vss npn13G2 Nx=1   ; 0.2 mA each, the bias reference's own emitter and current
XQE2 casc b e2 vss npn13G2 Nx=1
XQE3 casc b e3 vss npn13G2 Nx=1
XQE4 casc b e4 vss npn13G2 Nx=1
XQE5 casc b e5 vss npn13G2 Nx=1
XQE6 casc b e6 vss npn13G2 Nx=1
XQE7 casc b e7 vss npn13G2 Nx=1
XQE8 casc b e8 vss npn13G2 Nx=1
XQE9 casc b e9 vss npn13G2 Nx=1
XQE10 casc b e10 vss npn13G2 Nx=1
XQE11 casc b e11 vss npn13G2 Nx=1
XQE12 casc b e12 vss npn13G2 Nx=1
XQE13 casc b e13 vss npn13G2 Nx=1
XQE14 casc b e14 vss npn13G2 Nx=1
XQE15 casc b e15 vss npn13G2 Nx=1
XQE16 casc b e16 vss npn13G2 Nx=1
XQE17 casc b e17 vss npn13G2 Nx=1
XQE18 casc b e18 vss npn13G2 Nx=1
XQE19 casc b e19 vss npn13G2 Nx=1
XQE20 casc b e20 vss npn13G2 Nx=1

* emitter ballast
XRE1 e1 vss vss rppd w=1u l=0.78u b=0 m=1   ; 270 ohm, the bias reference's own ballast
XRE2 e2 vss vss rppd w=1u l=0.78u b=0 m=1
XRE3 e3 vss vss rppd w=1u l=0.78u b=0 m=1
XRE4 e4 vss vss rppd w=1u l=0.78u b=0 m=1
XRE5 e5 vss vss rppd w=1u l=0.78u b=0 m=1
XRE6 e6 vss vss rppd w=1u l=0.78u b=0 m=1
XRE7 e7 vss vss rppd w=1u l=0.78u b=0 m=1
XRE8 e8 vss vss rppd w=1u l=0.78u b=0 m=1
XRE9 e9 vss vss rppd w=1u l=0.78u b=0 m=1
XRE10 e10 vss vss rppd w=1u l=0.78u b=0 m=1
XRE11 e11 vss vss rppd w=1u l=0.78u b=0 m=1
XRE12 e12 vss vss rppd w=1u l=0.78u b=0 m=1
XRE13 e13 vss vss rppd w=1u l=0.78u b=0 m=1
XRE14 e14 vss vss rppd w=1u l=0.78u b=0 m=1
XRE15 e15 vss vss rppd w=1u l=0.78u b=0 m=1
XRE16 e16 vss vss rppd w=1u l=0.78u b=0 m=1
XRE17 e17 vss vss rppd w=1u l=0.78u b=0 m=1
XRE18 e18 vss vss rppd w=1u l=0.78u b=0 m=1
XRE19 e19 vss vss rppd w=1u l=0.78u b=0 m=1
XRE20 e20 vss vss rppd w=1u l=0.78u b=0 m=1

* common-base stage
XQB1 c cas casc vss npn13G2 Nx=1   ; 1 mA each, well under ICMAX
XQB2 c cas casc vss npn13G2 Nx=1
XQB3 c cas casc vss npn13G2 Nx=1
XQB4 c cas casc vss npn13G2 Nx=1

* cascode node divider
* With the CE stage off, the two resistors hold the cascode node at half the collector
* line, so the CE and CB devices share vccs at once, whatever vb2 is doing.
XRK c casc vss rppd w=0.5u l=18.9u b=0 m=1    ; 10 kohm from the collector, 0.1 mA in operation
XRL casc vss vss rppd w=0.5u l=18.9u b=0 m=1  ; 10 kohm to ground, as much back out of the node

* row-end dummies
* Every terminal is grounded, because a collector on the cascode node took them to
* 1.66 V when the cells were off with vccs up.
XQX1 vss vss vss vss npn13G2 Nx=1
XQX2 vss vss vss vss npn13G2 Nx=1

* cascode base decoupling
XRD cas dcap vss rppd w=8u l=0.5u b=0 m=1     ; 25 ohm, damps 0.5 nH of bias wiring against the 2 pF
XCD dcap vss cap_cmim w=110u l=12.11u m=1   ; 2 pF, holds cas down to a few hundred MHz, as wide as the row

* output snubber
XRS c snub vss rppd w=6u l=0.5u b=0 m=1     ; 33 ohm
XCS snub vss cap_cmim w=4.1u l=4.1u m=1     ; 25 fF, outweighs the cascode's negative conductance
.ends gain_cell
