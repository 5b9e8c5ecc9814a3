range measure: the output still rises 1 mV over the 0.5 us before the change
* expect-none down_min_v
* expect-none down_settle_us
* expect-none up_max_v
* expect-none up_settle_us
vout vout 0 pwl(0 1.19 9.5u 1.199 10u 1.2 10.05u 0.9 30u 0.9 30.1u 1.2 50u 1.2)
.control
tran 10n 50u
.include ../../bench/range_meas.inc
.endc
.end
