polrail line: vin 3.6 to 3.0 V and back, each edge in 1 us
.include ../spice/blocks.inc
.include core_inv.inc

* vin follows its own steps between 3.0 and 3.6 V, so the corner's {vdd} is not used;
* each edge takes tedge
.param tedge=1u
vin vin 0 pwl(0 0 1u 3.6 8u 3.6 {8u + tedge} 3.0 11.5u 3.0 {11.5u + tedge} 3.6)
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
il vout 0 pwl(0 0 1.5u 0 2u {iload})

.control
set num_threads=1
save v(vout) v(xdut.b6)
* steps of at most 10 ns: the figures move by under 0.5 mV against 2 ns, at
* a third of the time
tran 10n 15u
let pullup = v(xdut.b6)
.include line_meas.inc
.endc
.end
