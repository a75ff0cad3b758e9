* End tap padding
.subckt end_padding tap vss
XC tap vss cap_cmim w=7.17u l=7.17u m=1         ; 79 fF, lighter to offset a DC block's bottom plate
.ends end_padding
