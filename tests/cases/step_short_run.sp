step measure: the run ends before the output has settled
* expect-fail
vout vout 0 pwl(0 1.2 6u 1.2 6.01u 1.1 6.41u 1.2 8u 1.2)
idq dq 0 pwl(0 0 10u 20m)
vdq dq 0 0
vgq gq 0 pwl(0 1.6 10u 2.6)
cq gq 0 1p
.control
tran 1n 8u
.include ../../bench/step_meas.inc
.endc
.end
