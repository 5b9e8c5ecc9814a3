reg measure: the output peaks at 1.26 V during power-up, then settles at 1.2 and 1.21 V
* expect vout_peak 1.26 0.0005
* expect vout_nc_min 1.2 0.0005
vout vout 0 pwl(0 0 3u 1.26 4u 1.2 19.9u 1.2 20u 1.21 28u 1.21)
vouta vouta 0 pwl(0 0 5u 1.2 28u 1.2)
voutb voutb 0 pwl(0 0 5u 1.2 28u 1.2)
.control
tran 10n 28u
.include ../../bench/reg_meas.inc
.endc
.end
