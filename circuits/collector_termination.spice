* Collector line termination and cascode bias feed
.subckt collector_termination vccs d0 vb2 vss

* termination
XRC vccs d0 vss rppd w=20u l=3.58u b=0 m=1      ; 50 ohm, 47 ohm beside the vb2 feed; 16 mA needs 13 um of width

* cascode bias feed from the line
* It lifts vb2 with the line whenever the cells' current stops. With the bypass it is a
* low-pass of about 10 MHz, so the line's reverse wave stays off vb2.
XRF d0 vb2 vss rppd w=2u l=5.9u b=0 m=1         ; 800 ohm

* vb2 bypass to vccs
* vb2 rides on vccs through these while vccs ramps at wake-up and entry, because its
* resistive feed cannot slew the bypass fast enough. vccs is an AC ground too.
XCV2A vb2 vccs cap_cmim w=51.6u l=51.6u m=1     ; 4 pF, bottom plate on vccs
XCV2B vb2 vccs cap_cmim w=51.6u l=51.6u m=1
.ends collector_termination
