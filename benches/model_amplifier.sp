sage-ladder S21 and noise figure for the line model
.include ../circuits/sage_ladder.spice
.include supply.inc
* .noise needs the sparse solver, and its operating point starts from gmin stepping as in the
* noise bench.
.options sparse noopiter

* power-down held low
Vpd pdrive 0 0
Rpd pdrive pd 100

* reference current on its own supply, with the compliance of a real source
Vref refsup 0 {vdd}
Iref refsup iref 200u
Dref iref refsup compliance
Cpin iref 0 20p

* 50 ohm ports, so S21 is twice v(rfout)
* The source resistor is noiseless and its 4 k T0 R is added by the bench. ngspice gives a
* resistor with its own temp= the noise of that temperature plus 27 C, not the temperature given.
Vs src 0 dc 0 ac 1
Rs src rfin 50 noisy=0
Rl rfout 0 50

XDUT rfin rfout iref vcc pd 0 sage_ladder
.include nodeset.inc

.control
set wr_singlescale
set wr_vecnames

* S21 from 0.5 to 12 GHz in two runs, so 6 GHz is on the grid
* The octave run ends on 12 GHz, where a decade run from 6 GHz stops short of it.
ac dec 20 0.5g 6g
let s21_re = real(2*v(rfout))
let s21_im = imag(2*v(rfout))
wrdata amplifier_low.txt s21_re s21_im
ac oct 6 6g 12g
let s21_re = real(2*v(rfout))
let s21_im = imag(2*v(rfout))
wrdata amplifier_high.txt s21_re s21_im

* noise at 6 GHz referred to the source
noise v(rfout) Vs lin 2 6g 6.001g
setplot previous
let input_noise_v = inoise_spectrum[0]
echo "input_noise_v = $&input_noise_v"
.endc
.end
