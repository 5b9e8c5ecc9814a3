polrail dc: output and quiescent current after power-up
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

xdut vin 0 vcore vout vref force sense tm tm_b por_n polrail
vil vout load 0
il load 0 pwl(0 0 3u 0 4u {iload})

.control
set num_threads=1
save v(vout) i(vin) i(vil)
tran 10n 10u
.include dc_meas.inc
.endc
.end
