pd_switch testbench

* load one switch with stand-ins
.subckt fixture supply pd_drive iref vss
Rgrid supply grid 0.5
Lgrid grid vcc 0.5n
Rpd pd_drive pd 100
Cpin iref vss 20p
XDUT pd vcc vccs vb1 vb2 iref irefm vss pd_switch
Rload vccs vss 150
Cdecouple vccs vss 100p

* mirror with the macro's nMOS follower, so the finger sense sees its own bias
* The emitter resistor puts vb1 at the macro's 0.87 V, which the full turn-on waits for.
XQM1 irefm irefm mirror_collector vss npn13G2 Nx=1
XQM2 mirror_collector mirror_base mirror_emitter vss npn13G2 Nx=1
Remitter mirror_emitter vss 400
Rbase vb1 mirror_base 12.4k
Ccompensation irefm vss 1p
Rstopper irefm follower_gate 1.1k
XMF follower_drain follower_gate vb1 vss sg13_hv_nmos w=200u l=0.45u ng=20 m=1
Rfollower vccs follower_drain 300
Rbleed vb1 vss 870
Rbypass vb1 bypass 100
Cbypass bypass vss 30p
Rstack vccs vb2 1.6k
XQS1 vb2 vb2 stack_middle vss npn13G2 Nx=1
XQS2 stack_middle stack_middle vss vss npn13G2 Nx=1
Cvb2 vb2 vss 3p
.ends fixture

* Ramp every supply and the reference current up from zero and start the
* transient with uic, because the npn13G2 self-heating models make the
* operating point of this deck fail at some corners.
Vreference reference_supply 0 PWL(0 0 20n 3.3)
.model compliance D(is=1e-14)

* switch pd low, high from 500 ns and low again from 800 ns
Vmain supply_main 0 PWL(0 0 20n {vdd})
Vpd pd_drive 0 PWL(0 0 500n 0 500.2n {vdd} 800n {vdd} 800.2n 0)
Iref 0 iref_main PWL(0 0 20n 200u)
Dref iref_main reference_supply compliance
Xmain supply_main pd_drive iref_main 0 fixture

* hold pd low with no reference current
Vnoref supply_noref 0 PWL(0 0 20n {vdd})
Vpdlow pd_low 0 0
Xnoref supply_noref pd_low iref_noref 0 fixture
Rnoref iref_noref 0 1G

* leave pd open with the reference current present
Vfloat supply_float 0 PWL(0 0 20n {vdd})
Cpad pd_open 0 1p
Iref_float 0 iref_float PWL(0 0 20n 200u)
Dref_float iref_float reference_supply compliance
Xfloat supply_float pd_open iref_float 0 fixture

.csparam pd_half={vdd/2}

.control
save i(Vmain) v(xmain.pd) v(xmain.vcc) v(xmain.vccs) v(iref_main) v(xmain.irefm) v(xmain.xdut.clamp_gate) v(xnoref.vccs) v(xfloat.vccs) v(xmain.vb1) v(xmain.vb2)
tran 0.1n 920n uic

* measure the active state
let half = pd_half
meas tran vcc_on find v(xmain.vcc) at=495n
meas tran vccs_on find v(xmain.vccs) at=495n
meas tran idd_on find i(Vmain) at=495n
meas tran iref_on find v(iref_main) at=495n
meas tran irefm_on find v(xmain.irefm) at=495n
let vccs_drop_mv = (vcc_on - vccs_on)*1000
let ivcc_on_ma = -idd_on*1000
let pass_drop_mv = (iref_on - irefm_on)*1000
echo "vccs_drop_mv = $&vccs_drop_mv"
echo "ivcc_on_ma = $&ivcc_on_ma"
echo "pass_drop_mv = $&pass_drop_mv"
echo "pin_active_v = $&iref_on"

* time power-down entry
meas tran t_off trig v(xmain.pd) val=$&half rise=1 targ v(xmain.vccs) val=0.1 fall=1 td=500n
meas tran t_vccs_low when v(xmain.vccs)=0.3 fall=1 td=500n
meas tran t_clamp when v(xmain.xdut.clamp_gate)=0.5 rise=1 td=500n
let t_off_ns = t_off*1e9
let order_ok = 0
if t_vccs_low lt t_clamp
  let order_ok = 1
end
echo "t_off_ns = $&t_off_ns"
echo "order_ok = $&order_ok"
let order_margin_ns = (t_clamp - t_vccs_low)*1e9
echo "order_margin_ns = $&order_margin_ns"

* measure settled power-down
meas tran idd_pd avg i(Vmain) from=700n to=795n
meas tran pin_pd find v(iref_main) at=799n
let idd_pd_ua = -idd_pd*1e6
echo "idd_pd_ua = $&idd_pd_ua"
echo "pin_pd_v = $&pin_pd"
meas tran vb1_pd max v(xmain.vb1) from=700n to=795n
meas tran vb2_pd max v(xmain.vb2) from=700n to=795n
let vb_pd_mv = vb1_pd*1000
if vb2_pd gt vb1_pd
  let vb_pd_mv = vb2_pd*1000
end
echo "vb_pd_mv = $&vb_pd_mv"

* time wake-up
meas tran vccs_final find v(xmain.vccs) at=915n
let v90 = 0.9*vccs_final
let v10 = 0.1*vccs_final
meas tran t_vccs trig v(xmain.pd) val=$&half fall=1 td=700n targ v(xmain.vccs) val=$&v90 rise=1 td=800n
meas tran t_10 when v(xmain.vccs)=$&v10 rise=1 td=800n
meas tran t_90 when v(xmain.vccs)=$&v90 rise=1 td=800n
meas tran pin_high max v(iref_main) from=800n to=920n
meas tran pin_low min v(iref_main) from=800n to=920n
let t_vccs_ns = t_vccs*1e9
let t_ramp_ns = (t_90 - t_10)*1e9
let pin_up = pin_high - pin_pd
let pin_down = pin_pd - pin_low
let pin_step_v = pin_up
if pin_down gt pin_up
  let pin_step_v = pin_down
end
echo "t_vccs_ns = $&t_vccs_ns"
echo "t_ramp_ns = $&t_ramp_ns"
echo "pin_step_v = $&pin_step_v"

* check the missing reference and the open pd
meas tran noiref_vccs_v max v(xnoref.vccs) from=0 to=920n
meas tran floatpd_vccs_v max v(xfloat.vccs) from=800n to=920n
meas tran floatpd_powerup_v max v(xfloat.vccs) from=0 to=920n
echo "noiref_vccs_v = $&noiref_vccs_v"
echo "floatpd_vccs_v = $&floatpd_vccs_v"
echo "floatpd_powerup_v = $&floatpd_powerup_v"
.endc
.end
