comp block measure: 20 kOhm in series with 0.73 pF reads 20 kOhm at 200 MHz
* expect rc_kohm 20 0.01
vn1 n1 0 dc 0.8 ac 1
r1 n1 nc 20k
c1 nc g 0.73p
vg g 0 2.0
.control
ac lin 1 200meg 200meg
.include ../../bench/comp_block_meas.inc
.endc
.end
