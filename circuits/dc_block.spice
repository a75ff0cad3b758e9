* DC block
.subckt dc_block a b vss

* series MIMs
* The bottom plates face b. At the input, b is the line side, where the first tap is padded
* lighter to take their 0.1 pF to the substrate.
XC1 a b cap_cmim w=66.40u l=66.40u m=1    ; 20 pF in three, 0.1 dB of loss at 0.5 GHz
XC2 a b cap_cmim w=66.40u l=66.40u m=1
XC3 a b cap_cmim w=66.40u l=66.40u m=1
.ends dc_block
