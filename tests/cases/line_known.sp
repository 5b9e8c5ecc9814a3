line measure: 30 mV down after vin falls, 10 mV up after it rises
* expect vout_min 1.17 0.0002
* expect vout_max 1.21 0.0002
* expect dev_mv 30 0.2
vout vout 0 pwl(0 1.2 8.2u 1.2 8.6u 1.17 9.6u 1.2 11.7u 1.2 12.1u 1.21 13.1u 1.2 15u 1.2)
vpu pu 0 pwl(0 2.6 15u 2.6)
.control
tran 2n 15u
let pullup = v(pu)
.include ../../bench/line_meas.inc
.endc
.end
