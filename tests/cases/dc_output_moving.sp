dc measure: the output still moves 2 mV over the 0.5 us before the read
* expect-none vout
* expect-none iq_ua
vin vin 0 3.3
iin vin 0 10.25m
vo vout 0 pwl(0 1.19 8.5u 1.198 9u 1.2 10u 1.2)
vil vout load 0
il load 0 10m
.control
tran 10n 10u
.include ../../bench/dc_meas.inc
.endc
.end
