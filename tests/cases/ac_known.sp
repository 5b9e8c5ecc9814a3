ac measure: two-pole loops, 65.6 deg at 9.10 MHz and (beta = 1 copy) 47.5 deg at 7.36 MHz;
* the zero 1 / (2 pi 1 pF (10 kOhm - 1 / 1.5 mS)) is 17.05 MHz, 1.873 times 9.10 MHz
* expect pm_deg 65.59 0.3
* expect ugf_mhz 9.102 0.05
* expect pm_test_deg 47.47 0.3
* expect gain_db 56.99 0.05
* expect wz_over_wt 1.873 0.01
* expect gm7_ms 1.5 0.01
* expect cc_pf 1.0 0.005
* expect rc_kohm 10.0 0.05
* expect-none gain_margin_db
* expect cext_max_pf 5000 1
.include loop.inc
vrefs drive 0 dc 0 ac 1
iinj 0 xdut.g dc 0 ac 0
xdut drive vout loop f2=20meg
xdt drive voutt loop f2=8meg
cext vout 0 1f
.control
.include ../../bench/ac_meas.inc
.endc
.end
