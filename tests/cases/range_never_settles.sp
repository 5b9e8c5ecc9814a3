range measure: the output stays at 1.0 V after the change down, so it reads the whole 20 us window
* expect down_min_v 1.0 0.0005
* expect down_settle_us 20 0.02
vout vout 0 pwl(0 1.2 10u 1.2 10.05u 1.0 30u 1.0 30.1u 1.2 50u 1.2)
.control
tran 10n 50u
.include ../../bench/range_meas.inc
.endc
.end
