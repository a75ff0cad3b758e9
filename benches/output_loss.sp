output loss conductance at 60 GHz
Vtest d5 0 dc 0 ac 1
XDUT d5 0 output_loss

.control
set wr_singlescale
set wr_vecnames
ac lin 21 50g 70g
wrdata passive.txt i(vtest)
.endc
.end
