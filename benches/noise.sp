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
Iref refsup iref {iref}
Dref iref refsup compliance
Cpin iref 0 20p

* noiseless source resistor, load at the corner's temperature
* The measurement adds the source's own noise at 290 K, because ngspice 45 gives a resistor
* with temp=16.85 the noise of 317 K, 27 degrees high, which read the noise figure 0.2 dB high.
Vs src 0 dc 0 ac 1
Rs src rfin 50 noisy=0
Rl rfout 0 50

XDUT rfin rfout iref vcc pd 0 sage_ladder
.include nodeset.inc

.control
set wr_singlescale
set wr_vecnames

* 1 to 13 GHz in 250 MHz steps, so that 2 and 12 GHz lie on the grid
noise v(rfout) Vs lin 49 1g 13g 1
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
