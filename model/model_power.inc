* power-up of the startup bench: vin from rest in 1 us into 1 mA at the target
* (1.2 kOhm, 900 Ohm in the 0.90 V range), vcore present
.include ../spice/polrail.spice
.include ../bench/core_inv.inc

vin vin 0 pwl(0 0 1u {vdd})
vcore vcore 0 {vcore}
vrefs vrefs 0 0.6
rref vrefs vref 10k
vforce vforces 0 {1.2 - 0.3*vsel}
rforce vforces force 1k
csense sense 0 5p

xitm vcore tm vcore 0 core_inv
xitmb 0 tm_b vcore 0 core_inv

* range select as the startup bench drives it, vsel from model/model.tcl
.csparam vnom={1.2 - 0.3*vsel}
esel rs_in 0 vcore 0 {1 - vsel}
eselb rs_inb 0 vcore 0 {vsel}
xisel rs_in vs vcore 0 core_inv
xiselb rs_inb vs_b vcore 0 core_inv

xdut vin 0 vcore vout vref force sense tm tm_b vs vs_b por_n polrail
rload vout 0 {1200 - 300*vsel}

.control
set num_threads=1
option numdgt=10
save v(vout)
tran 10n 10u
.include model_power_meas.inc
.endc
