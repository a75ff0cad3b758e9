sage-ladder junction stress
.include ../circuits/sage_ladder.spice

* supply grid
Vsup sup 0 {vdd}
Rgrid sup grid 0.5
Lgrid grid vcc 0.5n

* power-down: low, entry at 250 ns, release at 350 ns
Vpd pdrive 0 pwl(0 0 250n 0 250.2n {vdd} 350n {vdd} 350.2n 0)
Rpd pdrive pd 100

* reference current absent until 100 ns, lost at 500 ns
Vref refsup 0 {vdd}
Iref refsup iref pwl(0 0 100n 0 102n 200u 500n 200u 502n 0)
Dref iref refsup compliance
.model compliance d is=1e-14 n=1
Cpin iref 0 20p

* -14 dBm tone at 2 GHz from 50 ohm
Vs src 0 dc 0 sin(0 126.2m 2g)
Rs src rfin 50
Rl rfout 0 50

XDUT rfin rfout iref vcc pd 0 sage_ladder

.control
tran 20p 600n 0 20p
write stress.raw
.endc
.end
