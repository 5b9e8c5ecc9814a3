step measure: a 100 mV droop at 4 us, back within 10 mV at 4.37 us
* expect undershoot_mv 100 0.2
* expect settle_us 0.37 0.005
* expect qg_pc 0.45 0.005
vout vout 0 pwl(0 1.2 4u 1.2 4.01u 1.1 4.41u 1.2 6.51u 1.2 6.52u 1.25 7.5u 1.2)
idq dq 0 pwl(0 0 7.5u 20m)
vdq dq 0 0
vgq gq 0 pwl(0 1.6 7.5u 2.6)
cq gq 0 1p
.control
tran 1n 7.5u
.include ../../bench/step_meas.inc
.endc
.end
