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
Cbase b bport 1
Vbport bport 0 dc 0 ac 1
Ccollector c cport 1
Vcport cport 0 dc 0 ac 0
Hsense nout 0 Vcport 1

* the designed MIMs and line termination, alone at this corner
* The model keeps its own copy of the design's sizes rather than reading the top level, so that a
* slip in the top level shows as a disagreement with the transistors.
Vmim mim 0 dc 0 ac 1
XM80 mim 0 cap_cmim w=8.0u l=8.0u m=1
Vm942 m942 0 dc 0 ac 1
XM942 m942 0 cap_cmim w=9.42u l=9.42u m=1
Vm1163 m1163 0 dc 0 ac 1
XM1163 m1163 0 cap_cmim w=11.63u l=11.63u m=1
Vm711 m711 0 dc 0 ac 1
XM711 m711 0 cap_cmim w=7.11u l=7.11u m=1
Vm6640 m6640 0 dc 0 ac 1
XM6640 m6640 0 cap_cmim w=66.40u l=66.40u m=1
Vm7040 m7040 0 dc 0 ac 1
XM7040 m7040 0 cap_cmim w=70.40u l=70.40u m=1
Vm7128 m7128 0 dc 0 ac 1
XM7128 m7128 0 cap_cmim w=71.28u l=71.28u m=1
Vterm term 0 1
XRT term 0 0 rppd w=20u l=3.58u b=0 m=1
Vfeed feed 0 1
XRF feed 0 0 rppd w=2u l=5.9u b=0 m=1

.control
* operating point
op
let icell_a = i(v.xdut.vsense)
let ib_a = i(v.xdut.vbsense)
let termination_ohm = -1/i(vterm)
echo "icell_a = $&icell_a"
echo "ib_a = $&ib_a"
echo "termination_ohm = $&termination_ohm"
let line_feed_ohm = -1/i(vfeed)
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
let mim80_f = -imag(i(Vmim))/omega
let mim942_f = -imag(i(Vm942))/omega
let mim1163_f = -imag(i(Vm1163))/omega
let mim711_f = -imag(i(Vm711))/omega
let mim6640_f = -imag(i(Vm6640))/omega
let mim7040_f = -imag(i(Vm7040))/omega
let mim7128_f = -imag(i(Vm7128))/omega
echo "mim80_f = $&mim80_f"
echo "mim942_f = $&mim942_f"
echo "mim1163_f = $&mim1163_f"
echo "mim711_f = $&mim711_f"
echo "mim6640_f = $&mim6640_f"
echo "mim7040_f = $&mim7040_f"
echo "mim7128_f = $&mim7128_f"
alter Vbport acmag=0
alter Vcport acmag=1
ac lin 1 6g 6g
let y12 = -i(Vbport)
let y22 = -i(Vcport)
let y12_re = real(y12)
let y12_im = imag(y12)
let y22_re = real(y22)
let y22_im = imag(y22)
echo "y12_re = $&y12_re"
echo "y12_im = $&y12_im"
echo "y22_re = $&y22_re"
echo "y22_im = $&y22_im"

* input noise voltage at 6 GHz with the base shorted, as 4 k T0 Rn
alter Vcport acmag=0
alter Vbport acmag=1
noise v(nout) Vbport lin 2 6e9 6.001e9
setplot previous
let rn_ohm = inoise_spectrum[0]^2/(4*1.380649e-23*290)
echo "rn_ohm = $&rn_ohm"
.endc
.end
