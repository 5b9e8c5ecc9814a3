model power-up measure: an output that never comes up gives no figure
* expect-none power_peak_v
.csparam vnom=1.2
vout vout 0 pwl(0 0 1u 0.3 10u 0.3)
.control
tran 10n 10u
.include ../../model/model_power_meas.inc
.endc
.end
