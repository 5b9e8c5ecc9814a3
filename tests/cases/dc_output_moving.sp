dc measure: the output still moves 2 mV over the 0.5 us before the 1.20 V read
* expect-none vout
* expect-none iq_ua
* expect vout_0v90 0.9 0.0001
vin vin 0 3.3
iin vin 0 10.25m
vo vout 0 pwl(0 1.19 8.5u 1.198 9u 1.2 10u 1.2 10.1u 0.9 13.5u 0.9)
vil vout load 0
il load 0 10m
.control
tran 10n 13.5u
.include ../../bench/dc_meas.inc
.endc
.end
