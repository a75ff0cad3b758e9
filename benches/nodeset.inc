* operating point hints
* The self-heating npn13G2 models can return NaN while the operating point is
* searched. A 10 Gohm shunt on every node steers clear of it and loads nothing here.
.options rshunt=1e10
.nodeset v(xdut.vccs)={vdd-0.06} v(xdut.vb1)=0.9 v(xdut.xbt.vb1f)=0.9 v(xdut.vb2)=1.65
+ v(xdut.irefm)=1.81 v(iref)=1.83 v(xdut.xbias.follower_base)=1.81 v(xdut.xbias.ref_collector)=0.8
+ v(xdut.g1)=0.9 v(xdut.g2)=0.9 v(xdut.g3)=0.9 v(xdut.g4)=0.9
+ v(xdut.c1)={vdd-0.9} v(xdut.c2)={vdd-0.92} v(xdut.c3)={vdd-0.94} v(xdut.c4)={vdd-0.96}
+ v(xdut.xpd.pd_inverted)={vdd} v(xdut.xpd.pd_buffered)=0 v(xdut.xpd.iref_low)=0
+ v(xdut.xpd.iref_ok)={vdd} v(xdut.xpd.iref_missing)=0 v(xdut.xpd.enable_raw)={vdd}
+ v(xdut.xpd.disable)=0 v(xdut.xpd.enable)={vdd} v(xdut.xpd.header_gate)=0
+ v(xdut.xpd.header_on)={vdd} v(xdut.xpd.pulldown_gate)=0 v(xdut.xpd.clamp_gate)=0
+ v(xdut.xpd.dummy_off)={vdd} v(xdut.xpd.dummy_top)=1.3 v(xdut.xpd.dummy_middle)=0 v(xdut.xpd.vb1_low)=0
+ v(xdut.xpd.release)={vdd} v(xdut.xpd.hold)=0 v(xdut.xpd.vccs_up)={vdd} v(xdut.xpd.pass_gate)=0
