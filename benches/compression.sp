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

* 6 GHz tone from 50 ohm, amplitude set in the sweep
Vs src 0 dc 0 sin(0 10m 6g)
Rs src rfin 50
Rl rfout 0 50

XDUT rfin rfout iref vcc pd 0 sage_ladder
.include nodeset.inc

.control
set wr_singlescale
set wr_vecnames
save rfout

* sweep the available input power
foreach pin -30 -26 -22 -18 -16 -14 -12 -10 -8 -6 -4 -2
  let amplitude = sqrt(8 * 50 * 1e-3 * 10^($pin / 10))
  alter @Vs[sin] = [ 0 $&amplitude 6g ]
  tran 2p 5n 0 2p
  set file = compression{$pin}.txt
  wrdata $file v(rfout)
  destroy all
end
.endc
.end
