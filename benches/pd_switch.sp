pd_switch testbench

* stand-in loads around one switch
.subckt fixture supply pd_drive iref vss
Rgrid supply grid 0.5
Lgrid grid vcc 0.5n
Rpd pd_drive pd 100
Cpin iref vss 20p
XDUT pd vcc vccs vb1 vb2 iref irefm vss pd_switch
XQM1 irefm irefm mirror_middle vss npn13G2 Nx=1
XQM2 mirror_middle mirror_middle vss vss npn13G2 Nx=1
Rload vccs vss 150
Cdecouple vccs vss 100p
Rfollower vccs vb1 1.5k
Rbleed vb1 vss 1k
Rbypass vb1 bypass 100
Cbypass bypass vss 30p
Rstack vccs vb2 1.6k
XQS1 vb2 vb2 stack_middle vss npn13G2 Nx=1
XQS2 stack_middle stack_middle vss vss npn13G2 Nx=1
Cvb2 vb2 vss 3p
.ends fixture

* main switch: on, off from 100 ns, on again from 400 ns
Vmain supply_main 0 {vdd}
Vpd pd_drive 0 PWL(0 0 100n 0 100.2n {vdd} 400n {vdd} 400.2n 0)
Iref 0 iref_main 200u
Xmain supply_main pd_drive iref_main 0 fixture

* pd low with no reference current
Vnoref supply_noref 0 {vdd}
Vpdlow pd_low 0 0
Xnoref supply_noref pd_low iref_noref 0 fixture
Rnoref iref_noref 0 1G

* pd left open with the reference current present
Vfloat supply_float 0 {vdd}
Cpad pd_open 0 2p
Iref_float 0 iref_float 200u
Xfloat supply_float pd_open iref_float 0 fixture

* reference current lost while active
Vloss supply_loss 0 {vdd}
Iloss 0 iref_loss PWL(0 200u 50n 200u 50.2n 0)
Xloss supply_loss pd_low iref_loss 0 fixture

.csparam pd_half={vdd/2}

.control
save i(Vmain) v(xmain.pd) v(xmain.vcc) v(xmain.vccs) v(iref_main) v(xmain.irefm) v(xmain.xdut.clamp_gate) v(xnoref.vccs) v(xfloat.vccs) v(xloss.vccs) v(iref_loss) v(xmain.xdut.dummy_top) v(xmain.xdut.dummy_middle) v(xmain.vb1) v(xmain.vb2)
tran 0.1n 10u

* active operating point before power-down
let half = pd_half
meas tran vcc_on find v(xmain.vcc) at=95n
meas tran vccs_on find v(xmain.vccs) at=95n
meas tran idd_on find i(Vmain) at=95n
meas tran iref_on find v(iref_main) at=95n
meas tran irefm_on find v(xmain.irefm) at=95n
let vccs_drop_mv = (vcc_on - vccs_on)*1000
let ivcc_on_ma = -idd_on*1000
let pass_drop_mv = (iref_on - irefm_on)*1000
echo "vccs_drop_mv = $&vccs_drop_mv"
echo "ivcc_on_ma = $&ivcc_on_ma"
echo "pass_drop_mv = $&pass_drop_mv"
echo "pin_active_v = $&iref_on"

* power-down entry
meas tran t_off trig v(xmain.pd) val=$&half rise=1 targ v(xmain.vccs) val=0.1 fall=1
meas tran t_vccs_low when v(xmain.vccs)=0.3 fall=1
meas tran t_clamp when v(xmain.xdut.clamp_gate)=0.5 rise=1 td=100n
let t_off_ns = t_off*1e9
let order_ok = 0
if t_vccs_low lt t_clamp
  let order_ok = 1
end
echo "t_off_ns = $&t_off_ns"
echo "order_ok = $&order_ok"

* settled power-down current and pin level
meas tran idd_pd avg i(Vmain) from=300n to=395n
meas tran pin_pd find v(iref_main) at=399n
let idd_pd_ua = -idd_pd*1e6
echo "idd_pd_ua = $&idd_pd_ua"
echo "pin_pd_v = $&pin_pd"
meas tran vb1_pd max v(xmain.vb1) from=300n to=395n
meas tran vb2_pd max v(xmain.vb2) from=300n to=395n
let dummy_vbe = v(xmain.xdut.dummy_top) - v(xmain.xdut.dummy_middle)
meas tran dummy_vbe_min min dummy_vbe from=0 to=520n
echo "dummy_vbe_min_v = $&dummy_vbe_min"

* wake-up
meas tran vccs_final find v(xmain.vccs) at=515n
let v90 = 0.9*vccs_final
let v10 = 0.1*vccs_final
meas tran t_vccs trig v(xmain.pd) val=$&half fall=1 td=300n targ v(xmain.vccs) val=$&v90 rise=1 td=400n
meas tran t_10 when v(xmain.vccs)=$&v10 rise=1 td=400n
meas tran t_90 when v(xmain.vccs)=$&v90 rise=1 td=400n
meas tran pin_high max v(iref_main) from=400n to=520n
meas tran pin_low min v(iref_main) from=400n to=520n
let t_vccs_ns = t_vccs*1e9
let t_ramp_ns = (t_90 - t_10)*1e9
let pin_up = pin_high - pin_pd
let pin_down = pin_pd - pin_low
let pin_step_v = pin_up
if pin_down > pin_up
  let pin_step_v = pin_down
end
echo "t_vccs_ns = $&t_vccs_ns"
echo "t_ramp_ns = $&t_ramp_ns"
echo "pin_step_v = $&pin_step_v"

* reference current absent, pd open
meas tran noiref_vccs_v max v(xnoref.vccs) from=0 to=520n
meas tran floatpd_vccs_v max v(xfloat.vccs) from=0 to=520n
echo "noiref_vccs_v = $&noiref_vccs_v"
echo "floatpd_vccs_v = $&floatpd_vccs_v"

* reference current lost at 50 ns
meas tran t_loss when v(xloss.vccs)=0.1 fall=1
let loss_off_us = (t_loss - 50n)*1e6
echo "loss_off_us = $&loss_off_us"
.endc
.end
