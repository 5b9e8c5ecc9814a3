por measure: vcore first; the output creeps up after vin and the window opens when it comes within 6 mV
* expect por_vout_min 1.185 0.0005
* expect por_vout_max 1.21 0.0005
* expect por_normal 1 0
* expect por_hold_us 2.0 0.005
vin vin 0 pwl(0 0 1u 0 6u 3.0)
vcore vcore 0 pwl(0 0 1u 1.2)
vmark mark 0 pwl(0 0 6u 0 6.001u 1)
vout vout 0 pwl(0 0 6u 1.1 7.5u 1.2 8u 1.2 8.1u 1.185 8.2u 1.2 10u 1.2 10.1u 1.21 10.2u 1.2 16u 1.2)
vpor por_n 0 pwl(0 0 2.4u 0 2.6u 1.2)
vnrm xdut.nrm 0 pwl(0 0 1u 0 6u 3.0)
vtst xdut.tst 0 0
.control
tran 10n 16u
.include ../../bench/por_meas.inc
.endc
.end
