por measure: vin first; a dip before the window is left out, the peak anywhere counts
* expect por_vout_min 1.19 0.0005
* expect por_vout_max 1.25 0.0005
* expect por_normal 1 0
* expect por_hold_us 1.1 0.005
vin vin 0 pwl(0 0 5u 3.3)
vcore vcore 0 pwl(0 0 8u 0 9u 1.2)
vmark mark 0 pwl(0 0 9u 0 9.001u 1)
vout vout 0 pwl(0 0 3u 1.25 4u 1.2 7u 1.2 7.5u 1.0 8u 1.2 12u 1.2 12.1u 1.19 12.2u 1.2 16u 1.2)
vpor por_n 0 pwl(0 0 9.5u 0 9.7u 1.2)
vnrm xdut.nrm 0 pwl(0 0 5u 3.3)
vtst xdut.tst 0 0
.control
tran 10n 16u
.include ../../bench/por_meas.inc
.endc
.end
