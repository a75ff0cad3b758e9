* Base tap padding
.subckt base_padding tap vss
XC tap vss cap_cmim w=6.83u l=6.83u m=1         ; 71 fF, base tap to 232 fF with the cell, wire and coils
.ends base_padding
