ac measure: two-pole loops, 65.6 deg at 9.10 MHz and (beta = 1 copy) 47.5 deg at 7.36 MHz
* expect pm_deg 65.59 0.3
* expect ugf_mhz 9.102 0.05
* expect pm_test_deg 47.47 0.3
* expect gain_db 56.99 0.05
* expect wz_over_wt 1.841 0.02
.include loop.inc
vdrive drive 0 dc 0 ac 1
xdut drive loop f2=20meg
xdt drive loop f2=8meg
.control
set gm7_rc = "20"
ac dec 40 10k 1g
.include ../../bench/ac_meas.inc
.endc
.end
