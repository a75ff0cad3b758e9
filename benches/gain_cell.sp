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
set wr_singlescale
set wr_vecnames

* operating point
op
write cell_op.raw

* drive the base port, 1 to 12 GHz in 1 GHz steps
ac lin 12 1g 12g
let y11 = -i(Vbport)
let y21 = -i(Vcport)
wrdata cell_base.txt y11 y21

* drive the collector port
alter Vbport acmag=0
alter Vcport acmag=1
ac lin 12 1g 12g
let y12 = -i(Vbport)
let y22 = -i(Vcport)
wrdata cell_collector.txt y12 y22

* output conductance over the whole band
ac dec 50 10meg 60g
let y22 = -i(Vcport)
wrdata cell_output.txt y22

* input noise at 2 GHz with the base shorted
alter Vcport acmag=0
alter Vbport acmag=1
noise v(nout) Vbport lin 2 2e9 2.001e9
setplot previous
wrdata cell_noise.txt inoise_spectrum
.endc
.end
