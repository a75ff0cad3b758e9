switched supply decoupling at 0.5 GHz
* The vcc side is held by the supply, so only the vccs bank is driven.
Vtest vccs 0 dc 0 ac 1
Vvcc vcc 0 {vdd}
XDUT vcc vccs 0 supply_decoupling

.control
set wr_singlescale
set wr_vecnames
ac lin 21 0.4g 0.6g
wrdata passive.txt i(vtest)
.endc
.end
