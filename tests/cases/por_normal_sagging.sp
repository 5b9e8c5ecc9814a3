por measure: the normal switches' gate sags to 2.9 V of 3.3 V, below 90%
* expect por_normal 0 0
vin vin 0 pwl(0 0 5u 3.3)
vcore vcore 0 pwl(0 0 8u 0 9u 1.2)
vmark mark 0 pwl(0 0 9u 0 9.001u 1)
vout vout 0 pwl(0 0 5u 1.2 16u 1.2)
vpor por_n 0 pwl(0 0 9.5u 0 9.7u 1.2)
vnrm xdut.nrm 0 pwl(0 0 5u 3.3 13u 3.3 13.1u 2.9 13.2u 3.3 16u 3.3)
vtst xdut.tst 0 0
.control
tran 10n 16u
.include ../../bench/por_meas.inc
.endc
.end
