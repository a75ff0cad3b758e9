bias mirror testbench

* supplies
Vccs vccs 0 DC {vdd-0.06} PWL(0 0 5n 0 20n {vdd-0.06} 300n {vdd-0.06} 302n 0)
Vsupply reference_supply 0 DC 2.5
Iref reference_supply iref DC 200u PWL(0 0 0.2n 200u 305n 200u 305.2n 0)
Vcollector collector 0 DC 1.5

* iref shunt of the power-down switch, closed once vccs is down
Vshunt shunt_control 0 DC 0 PWL(0 0 305n 0 305.2n 2.5)
XMshunt iref shunt_control 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1

* pass gate and pin load on iref
Cpass iref 0 100f

* device under test
Xdut iref vb1 vb2 vccs 0 bias_mirror

* base termination, coils and bypass
Rseries vb1 bypass 100
Cbypass bypass 0 30p
Rline bypass bases 57

* gain cells
Xcell1 bases collector vb2 0 gain_cell
Xcell2 bases collector vb2 0 gain_cell
Xcell3 bases collector vb2 0 gain_cell
Xcell4 bases collector vb2 0 gain_cell

* loop probes at both ends of the gate stopper, and its replica
Imirror 0 iref DC 0 AC 1
Ifollower 0 xdut.follower_base DC 0 AC 0
Vreplica replica_top 0 DC 0 AC 1
Vreplica_sense replica_bottom 0 DC 0
XRreplica replica_top replica_bottom 0 rppd w=1u l=4u b=0 m=1

.control
* operating point
echo "operating point"
op
write mirror_op.raw

* Break the loop at the follower's gate by Middlebrook's method. Current is injected at each end
* of the follower's gate stopper in turn, and the stopper is measured on a replica at the same bias.
* benches/measure.py takes the stopper out of the two-port and combines the return ratios.
echo "loop gain"
let top = v(iref)
let bottom = v(xdut.follower_base)
alter @Vreplica[dc] = top
alter @Vreplica_sense[dc] = bottom
op
set wr_singlescale
set wr_vecnames
ac dec 40 10 1e10
wrdata loop_mirror.txt v(iref) v(xdut.follower_base) i(Vreplica_sense)
alter @Imirror[acmag] = 0
alter @Ifollower[acmag] = 1
ac dec 40 10 1e10
wrdata loop_follower.txt v(iref) v(xdut.follower_base)

* wake-up with vccs ramped from 5 to 20 ns, power-down entry at 300 ns
echo "wake-up and power-down entry"
save v(bypass) v(vb1) v(vb2) v(iref) v(xdut.ref_collector) v(xdut.ref_emitter) v(xdut.ref_base) v(xdut.stack_emitter)
tran 0.1n 400n 0 0.2n
wrdata mirror_wake.txt v(bypass) v(vb2) v(xdut.ref_collector) v(xdut.ref_emitter) v(xdut.ref_base) v(xdut.stack_emitter)
.endc
.end
