reg measure: the two no-vcore outputs dip and peak by different amounts
* expect vout_nc_min 1.18 0.0005
* expect vout_nc_max 1.25 0.0005
vout vout 0 pwl(0 0 5u 1.2 19.9u 1.2 20u 1.21 28u 1.21)
vouta vouta 0 pwl(0 0 5u 1.2 12u 1.2 12.1u 1.19 12.2u 1.2 15u 1.2 15.1u 1.25 15.2u 1.2 28u 1.2)
voutb voutb 0 pwl(0 0 5u 1.2 13u 1.2 13.1u 1.18 13.2u 1.2 16u 1.2 16.1u 1.24 16.2u 1.2 28u 1.2)
.control
tran 10n 28u
.include ../../bench/reg_meas.inc
.endc
.end
