reg and stress measures in the bench's order: the pass vgs peaks at 2.15 V at 3 us
* expect vgs_pass_max 2.15 0.001
* expect vout_nc_min 1.2 0.0005
vout vout 0 pwl(0 0 2u 0.5 4u 1.2 19.9u 1.2 20u 1.21 28u 1.21)
vouta vouta 0 pwl(0 0 5u 1.2 28u 1.2)
voutb voutb 0 pwl(0 0 5u 1.2 28u 1.2)
vg xdut.g 0 pwl(0 0 1u 2.0 3u 3.0 4u 2.4 28u 2.4)
vnrm xdut.nrm 0 pwl(0 0 2u 3.3 28u 3.3)
vbot xdut.bot 0 0
.control
tran 10n 28u
.include ../../bench/reg_meas.inc
.include ../../bench/stress_meas.inc
.endc
.end
