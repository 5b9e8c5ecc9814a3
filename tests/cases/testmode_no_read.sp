testmode measure: the run stops before the read window
* expect-fail
vout vout 0 1.2
vsense sense 0 1.2
vforce force 0 1.2
vtm tm 0 0
.csparam vnom=1.2
.control
tran 2n 10u
.include ../../bench/testmode_meas.inc
.endc
.end
