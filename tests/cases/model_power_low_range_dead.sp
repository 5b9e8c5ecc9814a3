model power-up measure, 0.90 V range: an output stuck 0.2 V under the target gives no figure
* expect-none power_peak_v
.csparam vnom=0.9
vout vout 0 pwl(0 0 1u 0.7 10u 0.7)
.control
tran 10n 10u
.include ../../model/model_power_meas.inc
.endc
.end
