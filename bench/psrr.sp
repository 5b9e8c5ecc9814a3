polrail psrr: supply rejection at 100 kHz
.include ../spice/blocks.inc
.include core_inv.inc

.param iload=10m

vin vin 0 dc {vdd} ac 1
vcore vcore 0 {vcore}
vrefs vrefs 0 0.6
rref vrefs vref 10k
vforce vforces 0 1.2
rforce vforces force 1k
csense sense 0 5p

xitm vcore tm vcore 0 core_inv
xitmb 0 tm_b vcore 0 core_inv

xdut vin 0 vcore vout vref force sense tm tm_b por_n polrail
il vout 0 {iload}

* starting points, as in ac
.nodeset v(vout)=1.2 v(xdut.fb)=0.6
.nodeset v(xdut.nrm)={vdd} v(xdut.tst)=0 v(xdut.xls.x)={vdd} v(xdut.xls.y)=0

.control
set num_threads=1
ac dec 20 1k 10meg
let rejection = -db(v(vout))
meas ac psrr_db find rejection at=100k
wrdata psrr.dat rejection
.endc
.end
