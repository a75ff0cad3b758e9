* Base line termination
.subckt base_termination gm gmx vb1 vss

* termination
XRB gm vb1f vss rppd w=20u l=3.58u b=0 m=1      ; 50 ohm, drawn as the collector termination's
XRB1 vb1 vb1f vss rppd w=4u l=1.27u b=0 m=1     ; 100 ohm, keeps the mirror loop's phase margin

* AC ground of the termination
XCB1 vb1f vss cap_cmim w=70.40u l=70.40u m=1    ; 30 pF in four
XCB2 vb1f vss cap_cmim w=70.40u l=70.40u m=1
XCB3 vb1f vss cap_cmim w=70.40u l=70.40u m=1
XCB4 vb1f vss cap_cmim w=70.40u l=70.40u m=1

* m-derived shunt arm, its coil outside
XCGM gm gmx cap_cmim w=7.11u l=7.11u m=1        ; m C/2, 76 fF for m = 0.6
.ends base_termination
