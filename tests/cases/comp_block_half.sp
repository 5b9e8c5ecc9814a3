comp block measure: 10 kOhm and 7.5 kOhm with a larger capacitor still read their own values
* expect rc_kohm 10 0.01
* expect rc_sel_kohm 7.5 0.01
* expect rc_ratio 0.75 0.001
vn1 n1 0 dc 0.8 ac 1
r1 n1 nc 10k
c1 nc g 2p
vn1_sel n1_sel 0 dc 0.8 ac 1
r1_sel n1_sel nc_sel 7.5k
c1_sel nc_sel g 2p
vg g 0 2.0
.control
ac lin 1 200meg 200meg
.include ../../bench/comp_block_meas.inc
.endc
.end
