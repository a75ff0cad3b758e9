end padding capacitance at 6 GHz
Vtest tap 0 dc 0 ac 1
XDUT tap 0 end_padding

.control
set wr_singlescale
set wr_vecnames
ac lin 21 5g 7g
wrdata passive.txt i(vtest)
.endc
.end
