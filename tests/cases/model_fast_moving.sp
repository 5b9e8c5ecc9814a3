model fast-edge measure: the output still falls 2 mV before the step, so no figure
* expect-none undershoot_1ns_mv
vout vout 0 pwl(0 1.2 12.2u 1.2 12.5u 1.198 12.502u 1.16 12.9u 1.19)
.control
tran 1n 12.9u
.include ../../model/model_fast_meas.inc
.endc
.end
