collector termination as the collector line sees it
* vccs is an AC ground through the decoupling, and vb2 hangs on its feed and bypass alone,
* since the mirror's cascode leg is a high impedance.
Vtest d0 0 dc 1.6 ac 1
Vvccs vccs 0 {vdd}
XDUT vccs d0 vb2 0 collector_termination

.control
set wr_singlescale
set wr_vecnames
ac lin 21 0.5g 1.5g
wrdata passive.txt i(vtest)
.endc
.end
