step measure: the output rises 100 mV instead, so nothing is undershoot
* expect undershoot_mv 0 0.2
vout vout 0 pwl(0 1.2 8.5u 1.2 8.51u 1.3 8.91u 1.2 12u 1.2)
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
