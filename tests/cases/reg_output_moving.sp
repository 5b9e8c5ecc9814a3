reg measure: the 10 mA level still moves 1 mV over the 0.5 us before its read
* expect-none vout
vout vout 0 pwl(0 0 5u 1.2 19.9u 1.2 20u 1.19 25.5u 1.199 26u 1.2 28u 1.2)
vouta vouta 0 pwl(0 0 5u 1.2 28u 1.2)
voutb voutb 0 pwl(0 0 5u 1.2 28u 1.2)
.control
tran 10n 28u
.include ../../bench/reg_meas.inc
.endc
.end
