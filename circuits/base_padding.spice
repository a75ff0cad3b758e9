* Base tap padding
.subckt base_padding tap vss
XC tap vss cap_cmim w=9.52u l=9.52u m=1         ; 138 fF, tap to 255 fF with the gain cell's base
.ends base_padding
