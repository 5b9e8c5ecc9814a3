startup measure: the output enters the 2% band 3 us after a 1 us ramp
* expect t_start_us 3.0 0.03
.param tramp=1u
vout vout 0 pwl(0 0 1u 0.6 4u 1.18 300u 1.2)
vmark mark 0 pwl(0 0 {tramp} 1)
.csparam vnom=1.2
.control
tran 20n 300u
.include ../../bench/startup_meas.inc
.endc
.end
