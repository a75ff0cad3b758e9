* line coil
* c is the coil's oxide capacitance to substrate, from python3 model/sizing.py, split half to each end.
.subckt coil a b vss l=0.64n c=26.55f
.param q=10 fq=10e9
L1 a mid {l}
R1 mid b {2*3.14159265*fq*l/q}
XCA a vss cparasitic c={c/2}
XCB b vss cparasitic c={c/2}
.ends coil
