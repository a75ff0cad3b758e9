* bias mirror
.subckt bias_mirror iref vb1 vb2 vccs vss

* reference leg
* XQR and XRE are exactly one CE device of a gain cell and its ballast at the cells'
* current density, so change them with the cells. The cascode on vb2 gives XQR the
* CE devices' collector voltage, and it takes the whole pin voltage when vb2 is down,
* so no npn13G2 here sees the pin while the mirror is off.
XMC iref vb2 ref_collector vss sg13_hv_nmos w=100u l=0.45u ng=10 m=1  ; Vgs at 0.2 mA near a CB's Vbe at 1 mA
XQR ref_collector ref_base ref_emitter vss npn13G2 Nx=1   ; one of the cells' 80 CE devices, at 0.2 mA
XRE ref_emitter vss vss rppd w=1u l=0.78u b=0 m=1         ; exactly a CE ballast of the cells
XRB vb1 ref_base vss rppd w=1u l=48u b=0 m=1              ; 12.4 kohm, 80 times the 157 ohm feeding the cells' bases

* mirror node
* XMD gives the mirror node a defined conductance, so the loop's DC gain does not rest
* on XQR's output conductance, whose self-heating part ngspice's .ac gives with the
* wrong sign.
XMD iref iref vb1 vss sg13_hv_nmos w=1u l=4u ng=1 m=1      ; 0.3 uA, 3 uS at the mirror node
XCC iref vss cap_cmim w=26u l=26u m=1                     ; 1 pF, holds the loop's crossover with a bare pin

* follower onto vb1
XRS iref follower_base vss rppd w=1u l=4u b=0 m=1         ; 1.1 kohm gate stopper
XMF vccs follower_base vb1 vss sg13_hv_nmos w=200u l=0.45u ng=20 m=1  ; thick oxide takes vccs less vb1 when its current stops

* standing bleed
XQB1 vb1 vb1 bleed_emitter1 vss npn13G2 Nx=1              ; 0.5 mA each, keeps the follower's gm up and pulls vb1 down
XQB2 vb1 vb1 bleed_emitter2 vss npn13G2 Nx=1
XRB1 bleed_emitter1 vss vss rppd w=4u l=0.5u b=0 m=1      ; 50 ohm
XRB2 bleed_emitter2 vss vss rppd w=4u l=0.5u b=0 m=1

* cascode bias
* vb2 also takes a feed from the collector line's termination end in the top level. That
* feed carries little current in operation, when the line sits near vb2, and lifts vb2
* once the cells' current stops, so the CE and CB devices share vccs.
XRT vccs vb2 vss rppd w=2u l=3.36u b=0 m=1                ; 470 ohm, about 1.4 mA of the stack's current
XQS vb2 vb2 stack_emitter vss npn13G2 Nx=1                ; one Vbe, tracks the cascode devices
XRR stack_emitter vss vss rppd w=2.5u l=4.45u b=0 m=1     ; 490 ohm puts the cascode node near 0.8 V, and takes 2.4 mA with vb2 at 2 V
XCS vb2 vss cap_cmim w=36.5u l=36.5u m=1                  ; 2 pF beside the cells' own 8 pF, settles with vccs
.ends bias_mirror
