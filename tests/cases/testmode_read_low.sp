testmode measure: a zero offset read against a +9 mV output error
* expect pred_err_mv 9 0.01
* expect t_read_us 2.0 0.01
* expect vout_min 1.18 0.0005
* expect vout_max 1.25 0.0005
vout vout 0 pwl(0 1.209 7.5u 1.209 7.6u 1.18 7.7u 1.2 12.5u 1.2 12.6u 1.25 12.7u 1.2 16u 1.2)
vsense sense 0 pwl(0 0 6u 0 8u 1.2 16u 1.2)
vforce force 0 1.2
vtm tm 0 pwl(0 0 7.6u 0 7.601u 1.2 12.5u 1.2 12.501u 0)
.csparam vnom=1.2
.control
tran 2n 16u
.include ../../bench/testmode_meas.inc
.endc
.end
