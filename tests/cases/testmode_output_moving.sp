testmode measure: the normal-mode output still moves 1 mV before its read
* expect-none pred_err_mv
vout vout 0 pwl(0 1.2 5u 1.203 5.5u 1.204 7.5u 1.204 7.6u 1.18 7.7u 1.2 16u 1.2)
vsense sense 0 pwl(0 0 6u 0 8u 1.202 16u 1.202)
vforce force 0 1.2
vtm tm 0 pwl(0 0 7.6u 0 7.601u 1.2 12.5u 1.2 12.501u 0)
.csparam vnom=1.2
.control
tran 2n 16u
.include ../../bench/testmode_meas.inc
.endc
.end
