* Collector tap padding
.subckt collector_padding tap vss
XC tap vss cap_cmim w=10.79u l=10.79u m=1       ; 176 fF, collector tap to 262 fF with the cell, wire and coils
.ends collector_padding
