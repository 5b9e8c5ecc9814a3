por measure: the output sits at 0.6 V, never near 1.2 V, so it is read from 1 us after the supplies
* expect por_vout_min 0.6 0.0005
* expect por_normal 0 0
vin vin 0 pwl(0 0 5u 3.3)
vcore vcore 0 pwl(0 0 8u 0 9u 1.2)
vmark mark 0 pwl(0 0 9u 0 9.001u 1)
vout vout 0 pwl(0 0 3u 0.6 16u 0.6)
vpor por_n 0 pwl(0 0 9.5u 0 9.7u 1.2)
vnrm xdut.nrm 0 0
vtst xdut.tst 0 pwl(0 0 5u 3.3)
.control
tran 10n 16u
.include ../../bench/por_meas.inc
.endc
.end
