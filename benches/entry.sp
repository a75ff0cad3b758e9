sage-ladder power-down entry
.include ../circuits/sage_ladder.spice
.include supply.inc
.include transient.inc
.options klu

* power-down asserted at 20 ns, 200 ps edge
Vpd pdrive 0 pwl(0 0 20n 0 20.2n {vdd})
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
.include nodeset.inc

.control
* save the npn13G2 terminals and the measured nets alone
shell python3 $ROOT/benches/measure.py saves saves.cmd
source saves.cmd
save $keep
* 25 ps steps, 20 a period of the tone, as in the stress deck
tran 25p 220n 0 25p
write entry.raw
.endc
.end
