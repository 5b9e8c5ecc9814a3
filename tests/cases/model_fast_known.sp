model fast-edge measure: a 40 mV dip from a still 1.2 V level at 12.5 us
* expect undershoot_1ns_mv 40 0.05
* expect fast_drift_mv 0 0.01
vout vout 0 pwl(0 1.2 12.5u 1.2 12.502u 1.16 12.6u 1.19 12.9u 1.19)
.control
tran 1n 12.9u
.include ../../model/model_fast_meas.inc
.endc
.end
