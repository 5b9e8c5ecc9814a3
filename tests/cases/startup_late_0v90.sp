startup measure: in the 0.90 V range the output enters its 18 mV band 3 us after a 1 us ramp
* expect t_start_us 3.0 0.03
* expect vout_peak 0.9 0.0005
.param tramp=1u
vout vout 0 pwl(0 0 1u 0.6 3u 0.88 13u 0.9 300u 0.9)
vmark mark 0 pwl(0 0 {tramp} 1)
.csparam vnom=0.9
.control
tran 20n 300u
.include ../../bench/startup_meas.inc
.endc
.end
