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
.include transient.inc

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

* ramp pd up over 300 ns once the pin has settled, and down again, for its switching levels
Vramp_supply supply_ramp 0 PWL(0 0 20n {vdd})
Vpdramp pd_ramp 0 PWL(0 0 300n 0 600n {vdd} 900n 0)
Iref_ramp 0 iref_ramp PWL(0 0 20n 200u)
Dref_ramp iref_ramp reference_supply compliance
Xramp supply_ramp pd_ramp iref_ramp 0 fixture

* leave pd open with the reference current present
Vfloat supply_float 0 PWL(0 0 20n {vdd})
Cpad pd_open 0 1p
Iref_float 0 iref_float PWL(0 0 20n 200u)
Dref_float iref_float reference_supply compliance
Xfloat supply_float pd_open iref_float 0 fixture

.control
set wr_singlescale
set wr_vecnames
save v(xramp.pd) v(xramp.xdut.enable) v(supply_ramp) i(Vmain) v(supply_main) v(xmain.pd) v(xmain.vcc) v(xmain.vccs) v(iref_main) v(xmain.irefm) v(xmain.xdut.clamp_gate) v(xnoref.vccs) v(xfloat.vccs) v(xmain.vb1) v(xmain.vb2)
tran 1n 920n uic
wrdata pd_switch.txt v(xramp.pd) v(xramp.xdut.enable) v(supply_ramp) i(Vmain) v(supply_main) v(xmain.pd) v(xmain.vcc) v(xmain.vccs) v(iref_main) v(xmain.irefm) v(xmain.xdut.clamp_gate) v(xnoref.vccs) v(xfloat.vccs) v(xmain.vb1) v(xmain.vb2)
.endc
.end
