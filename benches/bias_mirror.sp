bias mirror testbench

* supplies
Vccs vccs 0 DC {vdd-0.06} PWL(0 0 5n 0 20n {vdd-0.06} 300n {vdd-0.06} 302n 0)
Vsupply reference_supply 0 DC 2.5
Iref reference_supply iref DC 200u PWL(0 0 0.2n 200u 305n 200u 305.2n 0)
Vcollector collector 0 DC 1.5

* iref shunt of the power-down switch, closed once vccs is down
Vshunt shunt_control 0 DC 0 PWL(0 0 305n 0 305.2n 1)
Sshunt iref 0 shunt_control 0 shunt_switch
.model shunt_switch sw vt=0.5 ron=200 roff=1e12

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

* loop probes at both ends of the base stopper, and its replica
Imirror 0 iref DC 0 AC 1
Ifollower 0 xdut.follower_base DC 0 AC 0
Vreplica replica_top 0 DC 0 AC 1
Vreplica_sense replica_bottom 0 DC 0
XRreplica replica_top replica_bottom 0 rppd w=1u l=4u b=0 m=1

.control
* operating point
echo "operating point"
op
let icells = -i(Vcollector)*1e3
let ibias = -i(Vccs)*1e3
echo "icells_ma = $&icells"
echo "ibias_ma = $&ibias"
echo "vb1_v = $&v(vb1)"
echo "vb2_v = $&v(vb2)"
echo "vcascode_v = $&v(xcell1.casc)"
echo "viref_v = $&v(iref)"

* Break the loop at the follower's base by Middlebrook's method. Current is injected at each end
* of the cell's base stopper in turn, the stopper (measured on a replica at the same bias) is taken
* out of the two-port, and the voltage and current return ratios are combined.
echo "loop gain"
let top = v(iref)
let bottom = v(xdut.follower_base)
alter @Vreplica[dc] = top
alter @Vreplica_sense[dc] = bottom
op
ac dec 40 1e5 1e10
let mirror_a = v(iref)
let follower_a = v(xdut.follower_base)
let stopper = i(Vreplica_sense)
set first = $curplot
alter @Imirror[acmag] = 0
alter @Ifollower[acmag] = 1
ac dec 40 1e5 1e10
let mirror_b = v(iref)
let follower_b = v(xdut.follower_base)
let g = {$first}.stopper
let det = {$first}.mirror_a*follower_b - mirror_b*{$first}.follower_a
let y11 = follower_b/det - g
let y12 = -mirror_b/det + g
let y21 = -{$first}.follower_a/det + g
let y22 = {$first}.mirror_a/det - g

* return ratios with a series source and with a shunt current at the follower's base
let vmirror = -(y12 + y22)/(y11 + y21)
let vstopper = vmirror - (y21*vmirror + y22)/g
let tv = -vstopper
let ratio = (g - y12)/(y11 + g)
let ti = g*(1 - ratio)/(y21*ratio + y22)
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac funity when tdb=0 fall=1
meas ac phunity find tph at=funity
let pm = 180 + phunity
let funity_mhz = funity/1e6
let tdc = tdb[0]
echo "loop_dc_gain_db = $&tdc"
echo "loop_unity_mhz = $&funity_mhz"
echo "phase_margin_deg = $&pm"

* wake-up with vccs ramped from 5 to 20 ns, power-down entry at 300 ns
echo "wake-up and power-down entry"
save v(bypass) v(vb1) v(vb2) v(iref) v(xdut.follower_base) v(xdut.follower_collector) v(xdut.ref_collector) v(xdut.ref_emitter) v(xdut.ref_base) v(xdut.bleed_emitter1) v(xdut.stack_emitter)
tran 0.1n 400n 0 0.2n
meas tran bypass_final find v(bypass) at=295n
let bypass_error = abs(v(bypass) - bypass_final) - 0.01*bypass_final
meas tran bypass_settled when bypass_error=0 cross=last to=295n
let wake = (bypass_settled - 5e-9)*1e9
echo "wake_vb1_ns = $&wake"
meas tran vb2_final find v(vb2) at=295n
let vb2_error = abs(v(vb2) - vb2_final) - 0.01*vb2_final
meas tran vb2_settled when vb2_error=0 cross=last to=295n
let wake_vb2 = (vb2_settled - 5e-9)*1e9
echo "wake_vb2_ns = $&wake_vb2"

* device stress through the whole transient
let vce_follower = v(xdut.follower_collector) - v(vb1)
let vce_diode = v(iref) - v(xdut.ref_collector)
let vce_reference = v(xdut.ref_collector) - v(xdut.ref_emitter)
let vce_bleed = v(vb1) - v(xdut.bleed_emitter1)
let vce_stack = v(vb2) - v(xdut.stack_emitter)
let vce_max = max(max(max(vecmax(vce_follower), vecmax(vce_diode)), max(vecmax(vce_reference), vecmax(vce_bleed))), vecmax(vce_stack))
let vbe_follower = v(xdut.follower_base) - v(vb1)
let vbe_reference = v(xdut.ref_base) - v(xdut.ref_emitter)
let vbe_min = min(vecmin(vbe_follower), vecmin(vbe_reference))
echo "vce_max_v = $&vce_max"
echo "vbe_min_v = $&vbe_min"
.endc
.end
