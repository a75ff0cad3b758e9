gain cell and passives for the line model
.include ../circuits/coil.spice
.include supply.inc
.options sparse
.include cell_bias.inc

* power-down held low
Vpd pdrive 0 0
Rpd pdrive pd 100

* reference current on its own supply, with the compliance of a real source
* bias scales it for the model's bias sweep
.param bias=1
Vref refsup 0 {vdd}
Iref refsup iref {200u*bias}
Dref iref refsup compliance
Cpin iref 0 20p

XDUT b c iref vcc pd 0 macro_bias
.include nodeset.inc

* AC ports, both shorted for the Y parameters
* 10 nF is a short to within 1e-4 of the cell's Y from 60 MHz up. A 1 F block made the port
* current at 6 GHz the difference of two numbers 1e13 apart, which left it only four digits.
Cbase b bport 10n
Vbport bport 0 dc 0 ac 1
Ccollector c cport 10n
Vcport cport 0 dc 0 ac 0

* short-circuit currents of both ports as volts on 1 ohm
Hbase nbase 0 Vbport 1
Hcollector ncollector 0 Vcport 1

* collector current turned by 90 degrees
* 26.5 pF is 1 ohm at 6 GHz. Noise of the base against this node, beside the base against the
* collector, gives the imaginary part of their correlation.
Gquadrature 0 nquadrature ncollector 0 1
Cquadrature nquadrature 0 26.5p

* the line's passive cells, alone at this corner
* The model keeps its own record of which cell sits at each tap rather than reading the top
* level, so that a slip in the top level shows as a disagreement with the transistors.
Vbase_padding pb 0 dc 0 ac 1
XPB pb 0 base_padding
Vcollector_padding pc 0 dc 0 ac 1
XPC pc 0 collector_padding
Vend_padding pe 0 dc 0 ac 1
XPE pe 0 end_padding

* wire load of 100 fF, for the cap corner's factor on wire loads and coils
Vparasitic pw 0 dc 0 ac 1
XPW pw 0 cparasitic c=100f

* DC block driven from either side with the other held
Vblock_top ta 0 dc 0 ac 1
Vblock_held tb 0 0
XBA ta tb 0 dc_block
Vblock_bottom ba 0 dc 0 ac 1
Vblock_held_top bt 0 0
XBB bt ba 0 dc_block

* supply decoupling, vcc held
Vdecoupling dvccs 0 dc 0 ac 1
XDC 0 dvccs 0 supply_decoupling

* base termination: 1 V on gm with vb1 held for the resistors, the arm and the bypass
Vgm tgm 0 dc 1 ac 0
Vgmx tgmx 0 dc 0 ac 1
Vvb1 tvb1 0 0
XBT tgm tgmx tvb1 0 base_termination
Vbypass bvb1 0 dc 0 ac 1
XBY bgm bgmx bvb1 0 base_termination

* collector termination: 1 V across the termination, then 1 V on vb2 with d0 held
Vvccs cvccs 0 1
Vd0 cd0 0 0
XCT cvccs cd0 cvb2 0 collector_termination
Vfeed_vb2 fvb2 0 1
Vfeed_d0 fd0 0 0
XFD 0 fd0 fvb2 0 collector_termination

.control
* operating point
op
let icell_a = i(v.xdut.vsense)
echo "icell_a = $&icell_a"
let termination_ohm = (1 - v(xbt.vb1f))/(-i(vgm))
let bias_feed_ohm = v(xbt.vb1f)/(-i(vgm))
let collector_termination_ohm = 1/(-i(vvccs))
let line_feed_ohm = 1/(-i(vfeed_vb2))
echo "termination_ohm = $&termination_ohm"
echo "bias_feed_ohm = $&bias_feed_ohm"
echo "collector_termination_ohm = $&collector_termination_ohm"
echo "line_feed_ohm = $&line_feed_ohm"

* Y parameters at 6 GHz, base port then collector port
ac lin 1 6g 6g
let omega = 2*pi*6e9
let y11 = -i(Vbport)
let y21 = -i(Vcport)
let y11_im = imag(y11)
let y11_re = real(y11)
let y21_re = real(y21)
let y21_im = imag(y21)
echo "y11_re = $&y11_re"
echo "y11_im = $&y11_im"
echo "y21_re = $&y21_re"
echo "y21_im = $&y21_im"
let base_padding_f = -imag(i(Vbase_padding))/omega
let collector_padding_f = -imag(i(Vcollector_padding))/omega
let end_padding_f = -imag(i(Vend_padding))/omega
let arm_f = -imag(i(Vgmx))/omega
let dc_block_f = imag(i(Vblock_held))/omega
let top_plate_f = -imag(i(Vblock_top))/omega - dc_block_f
let bottom_plate_f = -imag(i(Vblock_bottom))/omega - dc_block_f
echo "base_padding_f = $&base_padding_f"
echo "collector_padding_f = $&collector_padding_f"
echo "end_padding_f = $&end_padding_f"
echo "arm_f = $&arm_f"
echo "dc_block_f = $&dc_block_f"
echo "top_plate_f = $&top_plate_f"
echo "bottom_plate_f = $&bottom_plate_f"
let parasitic_scale = -imag(i(Vparasitic))/omega/100f
echo "parasitic_scale = $&parasitic_scale"

* bypasses at 1 MHz, where their capacitance outweighs the resistors beside them
ac lin 1 1meg 1meg
let base_bypass_f = -imag(i(Vbypass))/(2*pi*1e6)
let supply_bypass_f = -imag(i(Vdecoupling))/(2*pi*1e6)
echo "base_bypass_f = $&base_bypass_f"
echo "supply_bypass_f = $&supply_bypass_f"

* cell tables, 60 MHz to 60 GHz with 6 GHz on the grid
set wr_singlescale
set wr_vecnames

* Y parameters, base port driven
ac dec 40 60meg 60g
let y11_re = real(-i(Vbport))
let y11_im = imag(-i(Vbport))
let y21_re = real(-i(Vcport))
let y21_im = imag(-i(Vcport))
wrdata cell_base.txt y11_re y11_im y21_re y21_im

* Y parameters, collector port driven, and the turn of the quadrature node
alter Vbport acmag=0
alter Vcport acmag=1
ac dec 40 60meg 60g
let y12_re = real(-i(Vbport))
let y12_im = imag(-i(Vbport))
let y22_re = real(-i(Vcport))
let y22_im = imag(-i(Vcport))
let turn_re = real(v(nquadrature)/v(ncollector))
let turn_im = imag(v(nquadrature)/v(ncollector))
wrdata cell_collector.txt y12_re y12_im y22_re y22_im turn_re turn_im

* short-circuit noise: base, collector, base less collector, base less quadrature
alter Vcport acmag=0
alter Vbport acmag=1
noise v(nbase) Vbport dec 40 60meg 60g
setplot previous
wrdata cell_noise_base.txt onoise_spectrum
noise v(ncollector) Vbport dec 40 60meg 60g
setplot previous
wrdata cell_noise_collector.txt onoise_spectrum
noise v(nbase,ncollector) Vbport dec 40 60meg 60g
setplot previous
wrdata cell_noise_difference.txt onoise_spectrum
noise v(nbase,nquadrature) Vbport dec 40 60meg 60g
setplot previous
wrdata cell_noise_quadrature.txt onoise_spectrum
.endc
.end
