base termination as the base line sees it
* vb1 is held by the mirror's follower and the arm coil is shorted, both AC grounds at 1 GHz.
Vtest gm 0 dc 0 ac 1
Vvb1 vb1 0 0.9
Vgmx gmx 0 0
XDUT gm gmx vb1 0 base_termination

.control
set wr_singlescale
set wr_vecnames
ac lin 21 0.5g 1.5g
wrdata passive.txt i(vtest)
.endc
.end
