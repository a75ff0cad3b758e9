sage-ladder junction stress through short power-down pulses and slow pd edges
.include ../circuits/sage_ladder.spice
.include supply.inc
.include transient.inc
.options klu

* pd: a 20 ns pulse, shorter than a wake-up, then 100 ns edges into and out of power-down
Vpd pdrive 0 pwl(0 0 50n 0 50.2n {vdd} 70n {vdd} 70.2n 0 150n 0 250n {vdd} 350n {vdd} 450n 0)
Rpd pdrive pd 100

* reference current on its own supply, with the compliance of a real source
Vref refsup 0 {vdd}
Iref refsup iref {iref}
Dref iref refsup compliance
Cpin iref 0 20p

* -14 dBm tone at 2 GHz from 50 ohm
Vs src 0 dc 0 sin(0 126.2m 2g)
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
tran 25p 550n 0 25p
write stress_sequence.raw
.endc
.end
