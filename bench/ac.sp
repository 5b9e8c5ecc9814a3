polrail ac: regulation-loop gain, phase margin, zero over unity gain
.include ../spice/blocks.inc
.include core_inv.inc

.param iload=10m

vin vin 0 {vdd}
vcore vcore 0 {vcore}
vrefs vrefs 0 dc 0.6 ac 1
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
il vout 0 {iload}
* extra load capacitance, swept by the measure include
cext vout 0 1f

* second sweep: 1 A into the gate node, for the compensation zero
iinj 0 xdut.g dc 0 ac 0

* a second regulator held in test mode (beta = 1), driven at force
vforcet vforcets 0 dc {1.2 - 0.3*vsel} ac 1
rforcet vforcets forcet 1k
rreft vrefs vreft 10k
csenset senset 0 5p
xitmt 0 tmt vcore 0 core_inv
xitmbt vcore tmt_b vcore 0 core_inv
xdt vin 0 vcore voutt vreft forcet senset tmt tmt_b vs vs_b por_nt polrail
ilt voutt 0 {iload}

* starting points: the operating point failed at ff, -40 C, 3.6 V with the shifter
* latches left to find their own state
.nodeset v(vout)={1.2 - 0.3*vsel} v(voutt)={1.2 - 0.3*vsel} v(xdut.fb)=0.6 v(xdt.fb)={1.2 - 0.3*vsel}
.nodeset v(xdut.nrm)={vdd} v(xdut.tst)=0 v(xdut.xls.x)={vdd} v(xdut.xls.y)=0
.nodeset v(xdt.nrm)=0 v(xdt.tst)={vdd} v(xdt.xls.x)=0 v(xdt.xls.y)={vdd}

.control
set num_threads=1
.include ac_meas.inc
wrdata loop.dat loop_db loop_deg
.endc
.end
