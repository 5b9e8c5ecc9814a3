step measure: a 100 mV droop at 6 us, back within 10 mV at 6.37 us
* expect undershoot_mv 100 0.2
* expect settle_us 0.37 0.005
* expect qg_pc 0.45 0.005
vout vout 0 pwl(0 1.2 6u 1.2 6.01u 1.1 6.41u 1.2 9.01u 1.2 9.02u 1.25 10u 1.2)
idq dq 0 pwl(0 0 10u 20m)
vdq dq 0 0
vgq gq 0 pwl(0 1.6 10u 2.6)
cq gq 0 1p
.control
tran 1n 10u
.include ../../bench/step_meas.inc
.endc
.end
