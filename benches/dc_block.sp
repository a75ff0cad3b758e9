DC block loss between 50 ohm ports at 0.5 GHz
V1 a 0 dc 0 ac 1 portnum 1 z0 50
V2 b 0 dc 0 ac 1 portnum 2 z0 50
XDUT a b 0 dc_block

.control
set wr_singlescale
set wr_vecnames
sp lin 21 0.4g 0.6g
wrdata passive.txt s_2_1
.endc
.end
