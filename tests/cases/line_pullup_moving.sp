line measure: the pull-up bias still moves 2 mV over the 0.5 us before vin falls
* expect-none vout_min
* expect-none vout_max
* expect-none dev_mv
vout vout 0 pwl(0 1.2 8.2u 1.2 8.6u 1.17 9.6u 1.2 15u 1.2)
vpu pu 0 pwl(0 2.5 7.49u 2.598 7.99u 2.6 15u 2.6)
.control
tran 2n 15u
let pullup = v(pu)
.include ../../bench/line_meas.inc
.endc
.end
