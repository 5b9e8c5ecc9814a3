step measure: the run ends before the output has settled
* expect-fail
vout vout 0 pwl(0 1.2 4u 1.2 4.01u 1.1 4.41u 1.2 6u 1.2)
idq dq 0 pwl(0 0 7.5u 20m)
vdq dq 0 0
vgq gq 0 pwl(0 1.6 7.5u 2.6)
cq gq 0 1p
.control
tran 1n 6u
.include ../../bench/step_meas.inc
.endc
.end
