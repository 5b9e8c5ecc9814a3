dc measure: 10.25 mA drawn from vin with 10 mA into the load leaves 250 uA at 1.20 V, then 10.3 mA leaves 300 uA at 0.90 V
* expect vout 1.2 0.0001
* expect iq_ua 250 0.01
* expect vout_0v90 0.9 0.0001
* expect iq_ua_0v90 300 0.01
vin vin 0 3.3
iin vin 0 pwl(0 10.25m 10u 10.25m 10.1u 10.3m 13.5u 10.3m)
vo vout 0 pwl(0 1.2 10u 1.2 10.1u 0.9 13.5u 0.9)
vil vout load 0
il load 0 10m
.control
tran 10n 13.5u
.include ../../bench/dc_meas.inc
.endc
.end
