polrail psrr: supply rejection at 100 kHz, its curve to 100 MHz, and output noise
.include ../spice/blocks.inc
.include core_inv.inc

.param iload=10m

vin vin 0 dc {vdd} ac 1
vcore vcore 0 {vcore}
vrefs vrefs 0 dc 0.6 ac 0
rref vrefs vref 10k noisy=0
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
il vout 0 {iload}

* starting points, as in ac
.nodeset v(vout)={1.2 - 0.3*vsel} v(xdut.fb)=0.6
.nodeset v(xdut.nrm)={vdd} v(xdut.tst)=0 v(xdut.xls.x)={vdd} v(xdut.xls.y)=0

.control
set num_threads=1
* output noise at 10 mA, the bench's reference and its 10 kohm kept quiet
noise v(vout) vrefs dec 20 10 10meg
.include noise_meas.inc

ac dec 20 1k 100meg
.include psrr_meas.inc
wrdata psrr.dat rejection

.endc
.end
