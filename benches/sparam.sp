sage-ladder S-parameters
.include ../circuits/sage_ladder.spice
.include supply.inc

* power-down held low
Vpd pdrive 0 0
Rpd pdrive pd 100

* reference current on its own supply, with the compliance of a real source
Vref refsup 0 {vdd}
Iref refsup iref {iref}
Dref iref refsup compliance
Cpin iref 0 20p

* ports
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 1 portnum 2 z0 50

XDUT rfin rfout iref vcc pd 0 sage_ladder
.include nodeset.inc

.control
set wr_singlescale
set wr_vecnames

* operating point for headroom
op
write op.raw

* S-parameters, 10 MHz to just past 60 GHz
sp dec 100 10meg 61g
wrdata sparam.txt s_1_1 s_2_1 s_1_2 s_2_2

* band in 62.5 MHz steps
* The logarithmic grid misses the band's edges (its last point below 12 GHz is 11.749 GHz),
* so the band figures are taken on this grid joined with it.
sp lin 185 0.5g 12g
wrdata sparam_band.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
