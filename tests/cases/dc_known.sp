dc measure: 10.25 mA drawn from vin with 10 mA into the load leaves 250 uA
* expect vout 1.2 0.0001
* expect iq_ua 250 0.01
vin vin 0 3.3
iin vin 0 10.25m
vo vout 0 1.2
vil vout load 0
il load 0 10m
.control
tran 10n 10u
.include ../../bench/dc_meas.inc
.endc
.end
