* End tap padding
.subckt end_padding tap vss
XC tap vss cap_cmim w=2.96u l=2.96u m=1         ; 14 fF, lighter to offset a line end's DC block plate, wire and coils
.ends end_padding
