model fast-edge measure: a run that stops before the step ends is refused
* expect-fail
vout vout 0 pwl(0 1.2 12.5u 1.2 12.502u 1.16)
.control
tran 1n 12.6u
.include ../../model/model_fast_meas.inc
.endc
.end
