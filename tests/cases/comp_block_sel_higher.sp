comp block measure: a sel-high resistance above the sel-low one gives a ratio above 1, not its inverse
* expect rc_kohm 12 0.01
* expect rc_sel_kohm 18 0.01
* expect rc_ratio 1.5 0.001
vn1 n1 0 dc 0.8 ac 1
r1 n1 nc 12k
c1 nc g 0.73p
vn1_sel n1_sel 0 dc 0.8 ac 1
r1_sel n1_sel nc_sel 18k
c1_sel nc_sel g 0.73p
vg g 0 2.0
.control
ac lin 1 200meg 200meg
.include ../../bench/comp_block_meas.inc
.endc
.end
