model power-up measure: the output peaks at 1.25 V and settles at 1.2 V
* expect power_peak_v 1.25 0.0005
.csparam vnom=1.2
vout vout 0 pwl(0 0 1u 1.25 3u 1.2 10u 1.2)
.control
tran 10n 10u
.include ../../model/model_power_meas.inc
.endc
.end
