comp block measure: without the sel-high n1 source there is no 0.90 V figure or ratio
* expect-fail
vn1 n1 0 dc 0.8 ac 1
r1 n1 nc 20k
c1 nc g 0.73p
vx n1_sel 0 dc 0.8 ac 1
r1_sel n1_sel nc_sel 15k
c1_sel nc_sel g 0.73p
vg g 0 2.0
.control
ac lin 1 200meg 200meg
.include ../../bench/comp_block_meas.inc
.endc
.end
