sage-ladder supply power-up
.include ../circuits/sage_ladder.spice
.options klu rshunt=1e10

* ramp time, reference current and pd driver level
.param ramp=1u reference=200u pd_level=0 delay=100n settle=1.5u step=1n
.csparam stop={delay+ramp+settle}
.csparam step={step}

* supply grid of the other benches, with vcc ramped from 0 after the reference is up
Vsup sup 0 pwl(0 0 {delay} 0 {delay+ramp} {vdd})
Rgrid sup grid 0.5
Lgrid grid vcc 0.5n

* pd from its own driver, up before vcc
Vpd pdrive 0 {pd_level}
Rpd pdrive pd 100

* reference current on its own supply, with the compliance of a real source
.model compliance d is=1e-14 n=1
Vref refsup 0 {vdd}
Iref refsup iref {reference}
Dref iref refsup compliance
Cpin iref 0 20p

* quiet 50 ohm ports
Rs rfin 0 50
Rl rfout 0 50

XDUT rfin rfout iref vcc pd 0 sage_ladder

.control
* save every device terminal and the nets that decide settling
shell python3 $ROOT/benches/measure.py saves saves.cmd --mos vcc iref xdut.vccs xdut.vb1 xdut.vb2
source saves.cmd
save $keep
tran $&step $&stop 0 $&step
write power_up.raw
.endc
.end
