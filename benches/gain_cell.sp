gain cell testbench
.include ../circuits/coil.spice
.include supply.inc
.options sparse

.include cell_bias.inc

* power-down held low
Vpd pdrive 0 0
Rpd pdrive pd 100

* reference current on its own supply, with the compliance of a real source
Vref refsup 0 {vdd}
Iref refsup iref 200u
Dref iref refsup compliance
Cpin iref 0 20p

XDUT b c iref vcc pd 0 macro_bias
.include nodeset.inc

* AC ports, both shorted for the Y parameters
Cbase b bport 1
Vbport bport 0 dc 0 ac 1
Ccollector c cport 1
Vcport cport 0 dc 0 ac 0

* sense the collector current for .noise
Hsense nout 0 Vcport 1

.control
* take the operating point
op
let icell_ma = i(v.xdut.vsense)*1e3
echo "icell_ma = $&icell_ma"
let vcollector_v = v(c)
let vcascode_node_v = v(xdut.xg4.casc)
let vcascode_base_v = v(xdut.vb2)
echo "vcollector_v = $&vcollector_v"
echo "vcascode_node_v = $&vcascode_node_v"
echo "vcascode_base_v = $&vcascode_base_v"

* check the headroom of every npn13G2 of the cell
let vce_min_v = v(c) - v(xdut.xg4.casc)
let vbc_fwd_max_v = max(v(b) - v(xdut.xg4.casc), v(xdut.vb2) - v(c))
let emitters = 0
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let vce_min_v = min(vce_min_v, v(xdut.xg4.casc) - v(xdut.xg4.e$n))
  let emitters = emitters + 1
end
echo "ce_devices = $&emitters"
echo "vce_min_v = $&vce_min_v"
echo "vbc_fwd_max_v = $&vbc_fwd_max_v"

* drive the base port, 1 to 12 GHz in 1 GHz steps
* gm is |Y21| at 1 and 12 GHz, cin and gin are Im(Y11)/omega and Re(Y11) at 6 GHz.
ac lin 12 1g 12g
let y11 = -i(Vbport)
let y21 = -i(Vcport)
let gm_ms = mag(y21[0])*1e3
let gm12_ms = mag(y21[11])*1e3
let cin_ff = imag(y11[5])/(2*pi*6e9)*1e15
let gin_ms = real(y11[5])*1e3
let gin12_ms = real(y11[11])*1e3
echo "gm_ms = $&gm_ms"
echo "gm12_ms = $&gm12_ms"
echo "cin_ff = $&cin_ff"
echo "gin_ms = $&gin_ms"
echo "gin12_ms = $&gin12_ms"

* drive the collector port
alter Vbport acmag=0
alter Vcport acmag=1
ac lin 12 1g 12g
let y22 = -i(Vcport)
let cout_ff = imag(y22[5])/(2*pi*6e9)*1e15
let gout_ms = real(y22[5])*1e3
let gout12_ms = real(y22[11])*1e3
echo "cout_ff = $&cout_ff"
echo "gout_ms = $&gout_ms"
echo "gout12_ms = $&gout12_ms"

* find the least output conductance over the whole band
ac dec 50 10meg 60g
let y22re = real(-i(Vcport))
let lowest = vecmin(y22re)
let gout_min_ms = lowest*1e3
let index = 0
let gout_min_ghz = 0
while index < length(y22re)
  if y22re[index] = lowest
    let gout_min_ghz = real(frequency[index])/1e9
  end
  let index = index + 1
end
echo "gout_min_ms = $&gout_min_ms"
echo "gout_min_ghz = $&gout_min_ghz"

* refer the noise to the input at 2 GHz with the base shorted
* rn_ohm is the input noise voltage density as 4 k T0 Rn, T0 = 290 K.
alter Vcport acmag=0
alter Vbport acmag=1
noise v(nout) Vbport lin 2 2e9 2.001e9
setplot previous
let rn_ohm = inoise_spectrum[0]^2/(4*1.380649e-23*290)
echo "rn_ohm = $&rn_ohm"
.endc
.end
