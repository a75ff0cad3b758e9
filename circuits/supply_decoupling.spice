* Supply decoupling
.subckt supply_decoupling vcc vccs vss

* switched supply
* It is the AC ground of the collector termination.
XCS1 vccs vss cap_cmim w=71.28u l=71.28u m=1    ; 100 pF in thirteen
XCS2 vccs vss cap_cmim w=71.28u l=71.28u m=1
XCS3 vccs vss cap_cmim w=71.28u l=71.28u m=1
XCS4 vccs vss cap_cmim w=71.28u l=71.28u m=1
XCS5 vccs vss cap_cmim w=71.28u l=71.28u m=1
XCS6 vccs vss cap_cmim w=71.28u l=71.28u m=1
XCS7 vccs vss cap_cmim w=71.28u l=71.28u m=1
XCS8 vccs vss cap_cmim w=71.28u l=71.28u m=1
XCS9 vccs vss cap_cmim w=71.28u l=71.28u m=1
XCS10 vccs vss cap_cmim w=71.28u l=71.28u m=1
XCS11 vccs vss cap_cmim w=71.28u l=71.28u m=1
XCS12 vccs vss cap_cmim w=71.28u l=71.28u m=1
XCS13 vccs vss cap_cmim w=71.28u l=71.28u m=1

* supply pin side of the header
XCV1 vcc vss cap_cmim w=66.40u l=66.40u m=1     ; 20 pF in three
XCV2 vcc vss cap_cmim w=66.40u l=66.40u m=1
XCV3 vcc vss cap_cmim w=66.40u l=66.40u m=1
.ends supply_decoupling
