startup measure: the output overshoots to 1.30 V after a 10 us ramp
* expect vout_peak 1.30 0.0005
* expect t_start_us 4.29 0.03
.param tramp=10u
vout vout 0 pwl(0 0 12u 1.30 15u 1.2 300u 1.2)
vmark mark 0 pwl(0 0 {tramp} 1)
.csparam vnom=1.2
.control
tran 20n 300u
.include ../../bench/startup_meas.inc
.endc
.end
