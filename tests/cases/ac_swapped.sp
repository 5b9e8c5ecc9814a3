ac measure: the two regulators swapped, so the margins must swap with them
* expect pm_deg 47.47 0.3
* expect pm_test_deg 65.59 0.3
* expect cext_max_pf 0 0.5
.include loop.inc
vrefs drive 0 dc 0 ac 1
iinj 0 xdut.g dc 0 ac 0
xdut drive vout loop f2=8meg
xdt drive voutt loop f2=20meg
cext vout 0 1f
.control
.include ../../bench/ac_meas.inc
.endc
.end
