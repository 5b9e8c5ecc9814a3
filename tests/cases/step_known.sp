step measure: a 100 mV droop at 8.5 us, back within 10 mV at 8.87 us, 50 mV over on release
* expect undershoot_mv 100 0.2
* expect settle_us 0.37 0.005
* expect overshoot_mv 50 0.2
* expect qg_pc 0.45 0.005
vout vout 0 pwl(0 1.2 8.5u 1.2 8.51u 1.1 8.91u 1.2 11u 1.2 11.01u 1.25 11.5u 1.2 12u 1.2)
vpu pu 0 2.0
idq dq 0 pwl(0 0 12u 20m)
vdq dq 0 0
vgq gq 0 pwl(0 1.6 12u 2.6)
cq gq 0 1p
.control
tran 1n 12u
let pullup = v(pu)
.include ../../bench/step_meas.inc
.endc
.end
