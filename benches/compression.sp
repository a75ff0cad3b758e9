sage-ladder compression at 6 GHz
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

* 6 GHz tone from 50 ohm, stepped through the available input powers
* Each step lasts 1.5 ns, nine whole periods, and changes within 1 ps of a zero crossing of the
* tone. The measurement finds the steps in the source's own amplitude and reads the gain over
* the second half of each.
.func available(dbm) {sqrt(8 * 50 * 1e-3 * pow(10, dbm / 10))}
Venvelope envelope 0 pwl(
+ 0       {available(-30)} 1.4995n {available(-30)}
+ 1.5005n {available(-20)} 2.9995n {available(-20)}
+ 3.0005n {available(-14)} 4.4995n {available(-14)}
+ 4.5005n {available(-10)} 5.9995n {available(-10)}
+ 6.0005n {available(-8)}  7.4995n {available(-8)}
+ 7.5005n {available(-6)}  8.9995n {available(-6)}
+ 9.0005n {available(-4)})
Bsource src 0 v = v(envelope) * sin(2 * pi * 6e9 * time)
Rs src rfin 50
Rl rfout 0 50

XDUT rfin rfout iref vcc pd 0 sage_ladder
.include nodeset.inc

.control
set wr_singlescale
set wr_vecnames
save rfout src
tran 2p 10.5n 0 2p
wrdata compression.txt v(rfout) v(src)
.endc
.end
