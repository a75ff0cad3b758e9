sage-ladder bias loop
.include ../circuits/sage_ladder.spice
.include supply.inc

* power-down held low
Vpd pdrive 0 0
Rpd pdrive pd 100

* reference current on its own supply, with the compliance of a real source, with the largest pin capacitance
Vref refsup 0 {vdd}
Iref refsup iref {iref}
Dref iref refsup compliance
Cpin iref 0 20p

* quiet 50 ohm ports
Rs rfin 0 50
Rl rfout 0 50

XDUT rfin rfout iref vcc pd 0 sage_ladder
.include nodeset.inc

* current probes at both ends of the follower's gate stopper, and on the bypassed vb1
Imirror 0 xdut.irefm dc 0 ac 0
Ifollower 0 xdut.xbias.follower_base dc 0 ac 0
Ibypass 0 xdut.xbt.vb1f dc 0 ac 0

* replica of the gate stopper, biased as the real one
* It must stay the same device as XRS in the bias mirror.
Vreplica replica_top 0 dc 0 ac 1
Vsense replica_bottom 0 dc 0
XRreplica replica_top replica_bottom 0 rppd w=1u l=4u b=0 m=1

.control
set wr_singlescale
set wr_vecnames

* bias the replica from the operating point
op
let top = v(xdut.irefm)
let bottom = v(xdut.xbias.follower_base)
alter @Vreplica[dc] = top
alter @Vsense[dc] = bottom

* inject at the mirror's side of the stopper
alter @Imirror[acmag] = 1
ac dec 40 10 10g
wrdata loop_mirror.txt v(xdut.irefm) v(xdut.xbias.follower_base) i(Vsense)

* inject at the follower's side
alter @Imirror[acmag] = 0
alter @Ifollower[acmag] = 1
ac dec 40 10 10g
wrdata loop_follower.txt v(xdut.irefm) v(xdut.xbias.follower_base)

* impedance of the bypassed vb1
alter @Ifollower[acmag] = 0
alter @Ibypass[acmag] = 1
ac dec 40 10meg 2g
wrdata bypass.txt v(xdut.xbt.vb1f)
.endc
.end
