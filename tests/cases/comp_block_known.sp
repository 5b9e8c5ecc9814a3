comp block measure: 20 kOhm and, with sel high, 15 kOhm in series with 0.73 pF read at 200 MHz
* expect rc_kohm 20 0.01
* expect rc_sel_kohm 15 0.01
* expect rc_ratio 0.75 0.001
vn1 n1 0 dc 0.8 ac 1
r1 n1 nc 20k
c1 nc g 0.73p
vn1_sel n1_sel 0 dc 0.8 ac 1
r1_sel n1_sel nc_sel 15k
c1_sel nc_sel g 0.73p
vg g 0 2.0
.control
ac lin 1 200meg 200meg
.include ../../bench/comp_block_meas.inc
.endc
.end
