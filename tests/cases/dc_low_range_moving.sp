dc measure: after the change to 0.90 V the output still falls 1 mV over the 0.5 us before its read
* expect vout 1.2 0.0001
* expect-none vout_0v90
* expect-none iq_ua_0v90
vin vin 0 3.3
iin vin 0 10.25m
vo vout 0 pwl(0 1.2 10u 1.2 10.1u 0.905 12u 0.901 12.5u 0.9 13.5u 0.9)
vil vout load 0
il load 0 10m
.control
tran 10n 13.5u
.include ../../bench/dc_meas.inc
.endc
.end
