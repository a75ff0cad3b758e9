* Collector tap padding
.subckt collector_padding tap vss
XC tap vss cap_cmim w=11.69u l=11.69u m=1       ; 207 fF, tap to 255 fF with the gain cell's collector
.ends collector_padding
