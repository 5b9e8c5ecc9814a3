dc measure: the run ends before the 0.90 V read window
* expect-fail
vin vin 0 3.3
iin vin 0 10.25m
vo vout 0 1.2
vil vout load 0
il load 0 10m
.control
tran 10n 12u
.include ../../bench/dc_meas.inc
.endc
.end
