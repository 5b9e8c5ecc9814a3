polrail step: 1 to 10 to 1 mA load step with 10 ns edges
.include ../spice/blocks.inc
.include core_inv.inc

vin vin 0 pwl(0 0 1u {vdd})
vcore vcore 0 pwl(0 0 1u 0 1.5u {vcore})
vrefs vrefs 0 0.6
rref vrefs vref 10k
vforce vforces 0 {1.2 - 0.3*vsel}
rforce vforces force 1k
csense sense 0 5p

xitm vcore tm vcore 0 core_inv
xitmb 0 tm_b vcore 0 core_inv

* range select from the core logic through inverters on vcore, as tm:
* vsel = 1 selects 0.90 V
.param vsel=0
.csparam vnom={1.2 - 0.3*vsel}
esel rs_in 0 vcore 0 {1 - vsel}
eselb rs_inb 0 vcore 0 {vsel}
xisel rs_in vs vcore 0 core_inv
xiselb rs_inb vs_b vcore 0 core_inv

xdut vin 0 vcore vout vref force sense tm tm_b vs vs_b por_n polrail
il vout 0 pwl(0 0 1.5u 0 2u 1m 8.5u 1m 8.51u 10m 11u 10m 11.01u 1m)

* pass device alone: gate charge from 1 to 10 mA at vout = 1.2 V
vdq dq 0 {vdd}
vgq gq 0 pwl(0 1.6 12u 2.6)
vsq sq 0 1.2
xq dq gq sq 0 pass

.control
set num_threads=1
save v(vout) v(xdut.b6) i(vdq) i(vgq)
tran 1n 12u
let pullup = v(xdut.b6)
.include step_meas.inc
wrdata step.dat v(vout)
.endc
.end
