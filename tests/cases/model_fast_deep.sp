model fast-edge measure: twice the dip of model_fast_known
* expect undershoot_1ns_mv 80 0.05
vout vout 0 pwl(0 1.2 12.5u 1.2 12.502u 1.12 12.6u 1.19 12.9u 1.19)
.control
tran 1n 12.9u
.include ../../model/model_fast_meas.inc
.endc
.end
