sage-ladder supply current with pd floating
.include ../circuits/sage_ladder.spice
.include supply.inc

* pd on its pad alone, from 0 V
Cpad pd 0 1p
.ic v(pd)=0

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
* The 10 Gohm shunts of the hints would add about 0.3 uA to the supply current, so this deck
* takes 1 Tohm, which converges as well.
.options rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
save i(Vsup) pd xdut.vccs
tran 1n 1u
wrdata powerdown_float.txt i(Vsup) v(pd) v(xdut.vccs)
.endc
.end
