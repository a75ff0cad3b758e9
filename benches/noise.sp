sage-ladder noise figure
.include ../circuits/sage_ladder.spice
.include supply.inc
* .noise needs the sparse solver. Its first direct iteration ends in the self-heating
* NaN at fast_hot and 2.375 V, so the search starts from gmin stepping.
.options sparse noopiter

* power-down held low
Vpd pdrive 0 0
Rpd pdrive pd 100

* reference current on its own supply, with the compliance of a real source
Vref refsup 0 {vdd}
Iref refsup iref 200u
Dref iref refsup compliance
Cpin iref 0 20p

* source resistor at 290 K, load at the corner's temperature
Vs src 0 dc 0 ac 1
Rs src rfin 50 temp=16.85
Rl rfout 0 50

XDUT rfin rfout iref vcc pd 0 sage_ladder
.include nodeset.inc

.control
set wr_singlescale
set wr_vecnames
noise v(rfout) Vs dec 50 1g 13g 1
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
