polrail range: the output range changed while running, 1.20 to 0.90 V and back
.include ../spice/blocks.inc
.include core_inv.inc

.param iload=10m

vin vin 0 pwl(0 0 1u {vdd})
vcore vcore 0 pwl(0 0 1u 0 1.5u {vcore})
vrefs vrefs 0 0.6
rref vrefs vref 10k
vforce vforces 0 1.2
rforce vforces force 1k
csense sense 0 5p

xitm vcore tm vcore 0 core_inv
xitmb 0 tm_b vcore 0 core_inv

* the chip's logic selects 0.90 V from 10 us to 30 us: vsel's inverter
* input falls at 10 us and rises at 30 us, in 1 ns
vsin rs_in 0 pwl(0 {vcore} 10u {vcore} 10.001u 0 30u 0 30.001u {vcore})
vsinb rs_inb 0 pwl(0 0 10u 0 10.001u {vcore} 30u {vcore} 30.001u 0)
xisel rs_in vs vcore 0 core_inv
xiselb rs_inb vs_b vcore 0 core_inv

xdut vin 0 vcore vout vref force sense tm tm_b vs vs_b por_n polrail
il vout 0 pwl(0 0 1.5u 0 2u {iload})

.control
set num_threads=1
save v(vout)
tran 10n 50u
.include range_meas.inc
wrdata range.dat v(vout)
.endc
.end
