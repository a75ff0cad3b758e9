* bias mirror
.subckt bias_mirror iref vb1 vb2 vccs vss

* reference leg
* XRE matches the gain cell's emitter ballast and current density, so change it with them.
XQD iref iref ref_collector vss npn13G2 Nx=1              ; diode takes one Vbe off the reference's Vce
XQR ref_collector ref_base ref_emitter vss npn13G2 Nx=1   ; one of the cells' 80 CE devices, at 0.2 mA
XRE ref_emitter vss vss rppd w=1u l=0.78u b=0 m=1         ; exactly a CE ballast of the cells
XRB vb1 ref_base vss rppd w=1u l=48u b=0 m=1              ; 12.4 kohm, 80 times the resistance feeding the cells' bases

* follower onto vb1
* The follower sees all of vccs less vb1 once its current stops, so vccs must be down before iref is cut.
XCC iref vss cap_cmim w=26u l=26u m=1                     ; 1 pF sets the loop crossover near 100 MHz
XRS iref follower_base vss rppd w=1u l=4u b=0 m=1         ; 1.1 kohm base stopper
XMF follower_collector follower_base vb1 vss sg13_hv_nmos w=200u l=0.45u ng=20 m=1  ; thick oxide, so vccs less vb1 is no stress when its current stops
XRF vccs follower_collector vss rppd w=4u l=4.48u b=0 m=1 ; 300 ohm drops 0.6 V at the standing 2 mA, and lets vb1 lead vccs at wake-up

* standing bleed
XQB1 vb1 vb1 bleed_emitter1 vss npn13G2 Nx=1              ; 1 mA each
XQB2 vb1 vb1 bleed_emitter2 vss npn13G2 Nx=1
XRB1 bleed_emitter1 vss vss rppd w=4u l=0.5u b=0 m=1      ; 50 ohm
XRB2 bleed_emitter2 vss vss rppd w=4u l=0.5u b=0 m=1

* cascode bias
XRT vccs vb2 vss rppd w=2u l=4.27u b=0 m=1                ; 590 ohm feed, 1.4 mA, so vb2 keeps up with vccs at wake-up
XQS vb2 vb2 stack_emitter vss npn13G2 Nx=1                ; one Vbe, tracks the cascode devices
XRR stack_emitter vss vss rppd w=2u l=4.43u b=0 m=1       ; 600 ohm puts the cascode node near 0.77 V
XCS vb2 vss cap_cmim w=36.5u l=36.5u m=1                  ; 2 pF beside the cells' own 8 pF, settles with vccs

* wire load
XCP1 ref_collector vss cparasitic c=5f
XCP2 ref_base vss cparasitic c=5f
XCP3 ref_emitter vss cparasitic c=5f
XCP4 follower_base vss cparasitic c=5f
XCP5 follower_collector vss cparasitic c=5f
XCP6 bleed_emitter1 vss cparasitic c=5f
XCP7 bleed_emitter2 vss cparasitic c=5f
XCP8 stack_emitter vss cparasitic c=5f
.ends bias_mirror
