sage-ladder S21 at 6 GHz for the line model
.include ../circuits/sage_ladder.spice
.include supply.inc

* power-down held low
Vpd pdrive 0 0
Rpd pdrive pd 100

* reference current on its own supply, with the compliance of a real source
Vref refsup 0 {vdd}
Iref refsup iref 200u
Dref iref refsup compliance
Cpin iref 0 20p

* ports
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 1 portnum 2 z0 50

XDUT rfin rfout iref vcc pd 0 sage_ladder
.include nodeset.inc

.control
sp lin 1 6g 6g
let s21_db = db(s_2_1)
echo "s21_db = $&s21_db"
.endc
.end
