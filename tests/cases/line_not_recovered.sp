line measure: the output is still 1 mV from its level over the 0.5 us before vin rises
* expect-none vout_min
* expect-none vout_max
* expect-none dev_mv
vout vout 0 pwl(0 1.2 8.2u 1.2 8.6u 1.17 10.99u 1.198 11.49u 1.199 12u 1.2 15u 1.2)
vpu pu 0 pwl(0 2.6 15u 2.6)
.control
tran 2n 15u
let pullup = v(pu)
.include ../../bench/line_meas.inc
.endc
.end
