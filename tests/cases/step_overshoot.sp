step measure: the output rises 100 mV instead, so nothing is undershoot
* expect undershoot_mv 0 0.2
vout vout 0 pwl(0 1.2 4u 1.2 4.01u 1.3 4.41u 1.2 7.5u 1.2)
idq dq 0 pwl(0 0 7.5u 20m)
vdq dq 0 0
vgq gq 0 pwl(0 1.6 7.5u 2.6)
cq gq 0 1p
.control
tran 1n 7.5u
.include ../../bench/step_meas.inc
.endc
.end
