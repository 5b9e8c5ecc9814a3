polrail dc: output and quiescent current after power-up, in both ranges
.include ../spice/blocks.inc
.include core_inv.inc

.param iload=10m

vin vin 0 pwl(0 0 2u {vdd})
vcore vcore 0 pwl(0 0 3u 0 4u {vcore})
vrefs vrefs 0 0.6
rref vrefs vref 10k
vforce vforces 0 1.2
rforce vforces force 1k
csense sense 0 5p

* test mode held off by the core logic
xitm vcore tm vcore 0 core_inv
xitmb 0 tm_b vcore 0 core_inv

* range select from the core logic through inverters on vcore, as tm:
* 1.20 V until 10 us, then 0.90 V, so one run reads both ranges
vstep step 0 pwl(0 1 10u 1 10.001u 0)
bsel rs_in 0 v = v(vcore) * v(step)
bselb rs_inb 0 v = v(vcore) * (1 - v(step))
xisel rs_in vs vcore 0 core_inv
xiselb rs_inb vs_b vcore 0 core_inv

xdut vin 0 vcore vout vref force sense tm tm_b vs vs_b por_n polrail
vil vout load 0
il load 0 pwl(0 0 3u 0 4u {iload})

.control
set num_threads=1
save v(vout) i(vin) i(vil)
tran 50n 13.5u
.include dc_meas.inc
.endc
.end
