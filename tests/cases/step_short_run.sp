step measure: the run ends before the release has been seen
* expect-fail
vout vout 0 pwl(0 1.2 8.5u 1.2 8.51u 1.1 8.91u 1.2 10u 1.2)
vpu pu 0 2.0
idq dq 0 pwl(0 0 12u 20m)
vdq dq 0 0
vgq gq 0 pwl(0 1.6 12u 2.6)
cq gq 0 1p
.control
tran 1n 10u
let pullup = v(pu)
.include ../../bench/step_meas.inc
.endc
.end
