sage-ladder power-down current
.include ../circuits/sage_ladder.spice
.include supply.inc
* The operating point failed at typical without a shunt on every node. At 1 Tohm the shunts
* draw about 3 nA in all, under 1 percent of the figure at fast_hot.
.options rshunt=1e12

* power-down asserted
Vpd pdrive 0 {vdd}
Rpd pdrive pd 100

* reference current on its own supply, with the compliance of a real source
Vref refsup 0 {vdd}
Iref refsup iref {iref}
Dref iref refsup compliance
Cpin iref 0 20p

* quiet 50 ohm ports
Rs rfin 0 50
Rl rfout 0 50

XDUT rfin rfout iref vcc pd 0 sage_ladder

.control
set wr_singlescale
set wr_vecnames
save i(Vsup) xdut.vccs
tran 100p 200n
wrdata powerdown.txt i(Vsup) v(xdut.vccs)
.endc
.end
