sage-ladder junction stress
.include ../circuits/sage_ladder.spice
.include supply.inc
.include transient.inc
* The operating point with the reference current absent failed at slow_cold without
* the shunt, as the wake-up deck's did, at fast_hot with some orderings of the extracted
* header unless gmin was raised to 100 pS, and at slow_cold and 2.625 V with the bias
* release comparator unless gmin is 1 nS, which moves no junction current that this deck
* reads by more than a few nA.
.options klu rshunt=1e10 gmin=1e-9

* power-down: low, entry at 400 ns, release at 500 ns
Vpd pdrive 0 pwl(0 0 400n 0 400.2n {vdd} 500n {vdd} 500.2n 0)
Rpd pdrive pd 100

* reference current absent until 50 ns, from a source with compliance
Vref refsup 0 {vdd}
Iref refsup iref pwl(0 0 50n 0 52n {iref})
Dref iref refsup compliance
Cpin iref 0 20p

* -14 dBm tone at 2 GHz from 50 ohm
Vs src 0 dc 0 sin(0 126.2m 2g)
Rs src rfin 50
Rl rfout 0 50

XDUT rfin rfout iref vcc pd 0 sage_ladder

.control
* save the npn13G2 terminals and the measured nets alone
shell python3 $ROOT/benches/measure.py saves saves.cmd
source saves.cmd
save $keep
tran 20p 620n 0 20p
write stress.raw
.endc
.end
