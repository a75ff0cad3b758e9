* line coil
.subckt coil a b l=0.64n
.param q=10 fq=10e9
L1 a mid {l}
R1 mid b {2*3.14159265*fq*l/q}
.ends coil
