comp block measure: 10 kOhm with a larger capacitor still reads its own 10 kOhm
* expect rc_kohm 10 0.01
vn1 n1 0 dc 0.8 ac 1
r1 n1 nc 10k
c1 nc g 2p
vg g 0 2.0
.control
ac lin 1 200meg 200meg
.include ../../bench/comp_block_meas.inc
.endc
.end
