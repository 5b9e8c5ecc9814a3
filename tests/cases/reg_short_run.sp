reg measure: the run ends before the 10 mA read window
* expect-fail
vout vout 0 pwl(0 0 5u 1.2 19.9u 1.2 20u 1.21 28u 1.21)
vouta vouta 0 pwl(0 0 5u 1.2 28u 1.2)
voutb voutb 0 pwl(0 0 5u 1.2 28u 1.2)
.control
tran 10n 25u
.include ../../bench/reg_meas.inc
.endc
.end
