line measure: the run ends before the output has settled after vin rises
* expect-fail
vout vout 0 pwl(0 1.2 8.2u 1.2 8.6u 1.17 9.6u 1.2 11.7u 1.2 12.1u 1.21 13u 1.2)
vpu pu 0 pwl(0 2.6 13u 2.6)
.control
tran 2n 13u
let pullup = v(pu)
.include ../../bench/line_meas.inc
.endc
.end
