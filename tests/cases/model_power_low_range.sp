model power-up measure, 0.90 V range: the output peaks at 0.93 V and settles at 0.9 V
* expect power_peak_v 0.93 0.0005
.csparam vnom=0.9
vout vout 0 pwl(0 0 1u 0.93 3u 0.9 10u 0.9)
.control
tran 10n 10u
.include ../../model/model_power_meas.inc
.endc
.end
