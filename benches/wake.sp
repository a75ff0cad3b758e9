sage-ladder wake-up
.include ../circuits/sage_ladder.spice
.include supply.inc
.include transient.inc
.options rshunt=1e10

* power-down released at 20 ns, 200 ps edge
Vpd pdrive 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
Rpd pdrive pd 100

* reference current on its own supply, with the compliance of a real source
Vref refsup 0 {vdd}
Iref refsup iref {iref}
Dref iref refsup compliance
Cpin iref 0 20p

* -20 dBm tone at 2 GHz from 50 ohm
Vs src 0 dc 0 sin(0 63.2456m 2g)
Rs src rfin 50
Rl rfout 0 50

XDUT rfin rfout iref vcc pd 0 sage_ladder

.control
set wr_singlescale
set wr_vecnames

* save the output, vb1f, the cell devices' bases and collectors, and vccs for the datasheet's plot
save rfout xdut.xbt.vb1f xdut.vccs xdut.vb2
save xdut.g1 xdut.g2 xdut.g3 xdut.g4 xdut.c1 xdut.c2 xdut.c3 xdut.c4
save xdut.xg1.casc xdut.xg2.casc xdut.xg3.casc xdut.xg4.casc
tran 20p 200n 0 20p
wrdata wake.txt v(rfout) v(xdut.xbt.vb1f) v(xdut.vccs) v(xdut.vb2) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4) v(xdut.xg1.casc) v(xdut.xg2.casc) v(xdut.xg3.casc) v(xdut.xg4.casc)
.endc
.end
