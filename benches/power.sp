sage-ladder active power
.include ../circuits/sage_ladder.spice
.include supply.inc

* power-down held low
Vpd pdrive 0 0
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
.include nodeset.inc

.control
set wr_singlescale
set wr_vecnames
save i(Vsup) i(Vref) sup refsup
tran 0.2n 30n
wrdata power.txt i(Vsup) i(Vref) v(sup) v(refsup)
.endc
.end
