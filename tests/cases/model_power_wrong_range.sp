model power-up measure: a 0.90 V output read against the 1.20 V target gives no figure
* expect-none power_peak_v
.csparam vnom=1.2
vout vout 0 pwl(0 0 1u 0.93 3u 0.9 10u 0.9)
.control
tran 10n 10u
.include ../../model/model_power_meas.inc
.endc
.end
