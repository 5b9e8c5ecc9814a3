por measure: the switches go to test at 12 us
* expect por_normal 0 0
vin vin 0 pwl(0 0 5u 3.3)
vcore vcore 0 pwl(0 0 8u 0 9u 1.2)
vmark mark 0 pwl(0 0 9u 0 9.001u 1)
vout vout 0 pwl(0 0 5u 1.2 16u 1.2)
vpor por_n 0 pwl(0 0 9.5u 0 9.7u 1.2)
vnrm xdut.nrm 0 pwl(0 0 5u 3.3 12u 3.3 12.003u 0)
vtst xdut.tst 0 pwl(0 0 12u 0 12.006u 3.3)
.control
tran 10n 16u
.include ../../bench/por_meas.inc
.endc
.end
