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

* power-down: low, entry at 300 ns, release at 400 ns
Vpd pdrive 0 pwl(0 0 300n 0 300.2n {vdd} 400n {vdd} 400.2n 0)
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

* operating point hints for the macro held off by the missing reference
* The search from scratch failed at slow_cold and 2.625 V on some extractions of pd_switch.
.nodeset v(xdut.vccs)=0 v(xdut.vb1)=0 v(xdut.vb2)=0 v(xdut.irefm)=0 v(iref)=0
+ v(xdut.xpd.pd_inverted)={vdd} v(xdut.xpd.pd_buffered)=0 v(xdut.xpd.iref_low)={vdd}
+ v(xdut.xpd.iref_ok)=0 v(xdut.xpd.iref_missing)={vdd} v(xdut.xpd.enable_raw)=0
+ v(xdut.xpd.disable)={vdd} v(xdut.xpd.enable)=0 v(xdut.xpd.header_gate)={vdd}
+ v(xdut.xpd.header_on)=0 v(xdut.xpd.pulldown_gate)={vdd} v(xdut.xpd.clamp_gate)={vdd}
+ v(xdut.xpd.hold)={vdd} v(xdut.xpd.release)=0 v(xdut.xpd.dummy_off)=0

.control
* save the npn13G2 terminals and the measured nets alone
shell python3 $ROOT/benches/measure.py saves saves.cmd
source saves.cmd
save $keep
* 25 ps steps, 20 a period of the tone, moved the entry and sequence figures by about 1 mV against 20 ps
tran 25p 520n 0 25p
write stress.raw
.endc
.end
