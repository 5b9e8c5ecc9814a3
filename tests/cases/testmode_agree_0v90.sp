testmode measure: in the 0.90 V range +2 mV of offset predicts +3 mV of output error
* expect pred_err_mv 0 0.01
* expect t_read_us 2.0 0.01
* expect vout_min 0.885 0.0005
* expect vout_max 0.95 0.0005
vout vout 0 pwl(0 0.903 7.5u 0.903 7.6u 0.885 7.7u 0.9 12.5u 0.9 12.6u 0.95 12.7u 0.9 16u 0.9)
vsense sense 0 pwl(0 0 6u 0 8u 0.902 16u 0.902)
vforce force 0 0.9
vtm tm 0 pwl(0 0 7.6u 0 7.601u 1.2 12.5u 1.2 12.501u 0)
.csparam vnom=0.9
.control
tran 2n 16u
.include ../../bench/testmode_meas.inc
.endc
.end
