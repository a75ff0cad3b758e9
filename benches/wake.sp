sage-ladder wake-up
.include ../circuits/sage_ladder.spice
.include supply.inc

* power-down released at 20 ns, 200 ps edge
Vpd pdrive 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
Rpd pdrive pd 100

* reference current on its own supply, with the compliance of a real source
Vref refsup 0 {vdd}
Iref refsup iref 200u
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
save rfout xdut.vb1f xdut.vccs xdut.c1 xdut.xg1.casc xdut.vb2 xdut.xpd.header_gate
tran 20p 200n 0 20p
wrdata wake.txt v(rfout) v(xdut.vb1f) v(xdut.vccs) v(xdut.c1) v(xdut.xg1.casc) v(xdut.vb2) v(xdut.xpd.header_gate)
.endc
.end
