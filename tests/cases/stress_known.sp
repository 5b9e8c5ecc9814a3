stress measure: gate-source peaks of 2.15 V on the pass device (at 3 us) and 3.6 V on tg_div
* expect vgs_pass_max 2.15 0.001
* expect vgs_tgdiv_max 3.6 0.001
vout vout 0 pwl(0 0 2u 0.5 4u 1.2 10u 1.2)
vg xdut.g 0 pwl(0 0 1u 2.0 3u 3.0 4u 2.1 10u 2.1)
vnrm xdut.nrm 0 pwl(0 0 2u 3.6 10u 3.6)
vbot xdut.bot 0 0
.control
tran 10n 10u
.include ../../bench/stress_meas.inc
.endc
.end
