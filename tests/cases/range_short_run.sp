range measure: the run ends before the change up has been watched
* expect-fail
vout vout 0 pwl(0 1.2 10u 1.2 10.05u 0.9 30u 0.9 30.1u 1.2 50u 1.2)
.control
tran 10n 35u
.include ../../bench/range_meas.inc
.endc
.end
