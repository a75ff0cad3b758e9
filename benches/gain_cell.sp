gain cell testbench
* Figures from the cell alone, both ports AC-shorted for the Y parameters:
*   icell_ma       DC current into the collector port c
*   gm_ms, gm12_ms |Y21| at 1 GHz and 12 GHz
*   cin_ff, gin_ms Im(Y11)/omega and Re(Y11) at 6 GHz
*   cout_ff, gout_ms Im(Y22)/omega and Re(Y22) at 6 GHz
*   gout_min_ms    least Re(Y22) from 10 MHz to 60 GHz, at gout_min_ghz
*   vce_min_v      least collector-emitter voltage over every npn13G2
*   vbc_fwd_max_v  largest forward base-collector voltage over every npn13G2
*   rn_ohm         input noise voltage density at 2 GHz with the base shorted,
*                  as 4 k T0 Rn with T0 = 290 K (the collector current is the output)
* vbase gives 4.0 mA at typical and is held at the other corners.

.param vbase=0.8875 vcollector=1.5 vcascode=1.63
.param rcas_source=100 lcas_source=0.5n
.options sparse

* feed the base through the base termination
Vbase bdc 0 {vbase}
Rterm bdc bfeed 50
Lchoke bfeed b 1
Cblock b bport 1
Vbport bport 0 dc 0 ac 1

* hold the collector line at its DC level
Vcport c 0 dc {vcollector} ac 0

* bias the cascode through a stand-in for the diode stack and its wiring
Vcas cdc 0 {vcascode}
Rcas cdc cwire {rcas_source}
Lcas cwire cas {lcas_source}

X1 b c cas 0 gain_cell

* sense the collector current for .noise
Hsense nout 0 Vcport 1

.control
* take the operating point
op
let icell_ma = -i(Vcport)*1e3
echo "icell_ma = $&icell_ma"

* check the headroom of every npn13G2
let vce_min_v = v(c) - v(x1.casc)
let vbc_fwd_max_v = max(v(b) - v(x1.casc), v(cas) - v(c))
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let vce_min_v = min(vce_min_v, v(x1.casc) - v(x1.e$n))
end
echo "vcascode_node_v = $&v(x1.casc)"
echo "vce_min_v = $&vce_min_v"
echo "vbc_fwd_max_v = $&vbc_fwd_max_v"

* drive the base port, 1 to 12 GHz in 1 GHz steps
ac lin 12 1g 12g
let y11 = -i(Vbport)
let y21 = -i(Vcport)
let gm_ms = mag(y21[0])*1e3
let gm12_ms = mag(y21[11])*1e3
let cin_ff = imag(y11[5])/(2*pi*6e9)*1e15
let gin_ms = real(y11[5])*1e3
echo "gm_ms = $&gm_ms"
echo "gm12_ms = $&gm12_ms"
echo "cin_ff = $&cin_ff"
echo "gin_ms = $&gin_ms"

* drive the collector port
alter Vbport acmag=0
alter Vcport acmag=1
ac lin 12 1g 12g
let y22 = -i(Vcport)
let cout_ff = imag(y22[5])/(2*pi*6e9)*1e15
let gout_ms = real(y22[5])*1e3
echo "cout_ff = $&cout_ff"
echo "gout_ms = $&gout_ms"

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

* refer the noise to the input at 2 GHz
alter Vcport acmag=0
alter Vbport acmag=1
noise v(nout) Vbport lin 2 2e9 2.001e9
setplot previous
let rn_ohm = inoise_spectrum[0]^2/(4*1.380649e-23*290)
echo "rn_ohm = $&rn_ohm"
.endc
.end
