ac measure: a third pole from 10 Ohm into 1 pF plus the swept capacitance at vout;
* by hand from a0 / ((1 + s/p1)(1 + s/p2)(1 + s/p3)), a0 1000, 10 kHz and 50 MHz:
* 78.9 deg and 64.1 dB of gain margin at 1 fF, 62.9 deg at 500 pF, 51.7 deg at 1 nF
* expect pm_deg 78.92 0.3
* expect gain_margin_db 64.06 0.3
* expect cext_max_pf 500 1
.include loop.inc
vrefs drive 0 dc 0 ac 1
iinj 0 xdut.g dc 0 ac 0
xdut drive vout loop f2=50meg r3=10
xdt drive voutt loop f2=8meg
cext vout 0 1f
.control
.include ../../bench/ac_meas.inc
.endc
.end
