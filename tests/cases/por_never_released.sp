por measure: por_n never rises, so there is no hold to print
* expect-fail
vin vin 0 pwl(0 0 5u 3.3)
vcore vcore 0 pwl(0 0 8u 0 9u 1.2)
vmark mark 0 pwl(0 0 9u 0 9.001u 1)
vout vout 0 pwl(0 0 5u 1.2 16u 1.2)
vpor por_n 0 0
vnrm xdut.nrm 0 pwl(0 0 5u 3.3)
vtst xdut.tst 0 0
.control
tran 10n 16u
.include ../../bench/por_meas.inc
.endc
.end
