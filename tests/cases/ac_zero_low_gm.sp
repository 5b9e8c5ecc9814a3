ac measure: gm7 at 0.3 mS moves the zero to 1 / (2 pi 1 pF (10 kOhm - 3.33 kOhm)), 23.87 MHz
* expect wz_over_wt 2.623 0.015
* expect gm7_ms 0.3 0.003
.include loop.inc
vrefs drive 0 dc 0 ac 1
iinj 0 xdut.g dc 0 ac 0
xdut drive vout loop f2=20meg gm7=0.3m
xdt drive voutt loop f2=8meg
cext vout 0 1f
.control
.include ../../bench/ac_meas.inc
.endc
.end
