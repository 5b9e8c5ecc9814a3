range measure: down to 0.88 V, back inside 18 mV of 0.90 V at 12.02 us; up to 1.27 V, inside 24 mV of 1.20 V at 30.56 us
* expect down_min_v 0.88 0.0005
* expect down_settle_us 2.02 0.02
* expect up_max_v 1.27 0.0005
* expect up_settle_us 0.56 0.02
vout vout 0 pwl(0 1.2 10u 1.2 10.05u 0.88 10.5u 0.9 12u 0.92 12.2u 0.9 30u 0.9 30.1u 1.27 30.8u 1.2 50u 1.2)
.control
tran 10n 50u
.include ../../bench/range_meas.inc
.endc
.end
