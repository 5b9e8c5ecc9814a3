step measure: the output is still, but the pull-up bias moves 2 mV before the step
* expect-none undershoot_mv
vout vout 0 pwl(0 1.2 8.5u 1.2 8.51u 1.1 8.91u 1.2 12u 1.2)
vpu pu 0 pwl(0 1.9 7.99u 1.998 8.49u 2.0 12u 2.0)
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
