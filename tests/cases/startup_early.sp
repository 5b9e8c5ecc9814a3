startup measure: the output is settled before the 200 us ramp ends
* expect t_start_us 0 0.001
.param tramp=200u
vout vout 0 pwl(0 0 50u 1.2 300u 1.2)
vmark mark 0 pwl(0 0 {tramp} 1)
.csparam vnom=1.2
.control
tran 20n 300u
.include ../../bench/startup_meas.inc
.endc
.end
