sage-ladder junction stress with the reference current lost
.include ../circuits/sage_ladder.spice
.include supply.inc
.include transient.inc
.options klu

* power-down held low
Vpd pdrive 0 0
Rpd pdrive pd 100

* reference current lost at 50 ns, from a source with compliance
Vref refsup 0 {vdd}
Iref refsup iref pwl(0 {iref} 50n {iref} 52n 0)
Dref iref refsup compliance
Cpin iref 0 20p

* -14 dBm tone at 2 GHz from 50 ohm, cancelled from 400 ns by a second source in antiphase
* The cells' current is gone well before 400 ns, and the run then goes on with long steps
* until the pin sense has tripped.
Vs src mid dc 0 sin(0 126.2m 2g)
Vcancel mid 0 dc 0 sin(0 126.2m 2g 400n 0 180)
Rs src rfin 50
Rl rfout 0 50

XDUT rfin rfout iref vcc pd 0 sage_ladder
.include nodeset.inc

.control
* save the npn13G2 terminals and the measured nets alone
shell python3 $ROOT/benches/measure.py saves saves.cmd xdut.xpd.iref_missing xdut.vccs xdut.d0 vcc
source saves.cmd
save $keep
tran 1n 3u 0 1n
write stress_iref_lost.raw
.endc
.end
