polrail reg: whole circuit with its logic, vin first and vcore later
.include ../spice/blocks.inc
.include tm_logic.inc

vin vin 0 pwl(0 0 5u {vdd})
vrefs vrefs 0 0.6

* with the logic: vcore from 10 us, reset released at 12 us, no key
vcore vcore 0 pwl(0 0 10u 0 11u {vcore})
vrs rs 0 pwl(0 0 12u 0 12.001u 1.2)
rrs rs rst_n 50
rck 0 tck 50
rdi 0 tdi 50
xlogic tck tdi rst_n por_n vcore 0 tm tm_b tm_logic
rref vrefs vref 10k
vforce vforces 0 {1.2 - 0.3*vsel}
rforce vforces force 1k
csense sense 0 5p
* range select from the core logic through inverters on vcore, as tm:
* vsel = 1 selects 0.90 V
.param vsel=0
.csparam vnom={1.2 - 0.3*vsel}
esel rs_in 0 vcore 0 {1 - vsel}
eselb rs_inb 0 vcore 0 {vsel}
xisel rs_in vs vcore 0 core_inv
xiselb rs_inb vs_b vcore 0 core_inv

xdut vin 0 vcore vout vref force sense tm tm_b vs vs_b por_n polrail
il vout 0 pwl(0 0 2u 0 3u 1m 20u 1m 20.01u 10m)

* vcore absent through the whole run, force pad unbonded,
* level-shifter latch pushed to the test state (a) and the normal state (b)
* through the vin ramp, then let go
rrefa vrefs vrefa 10k
cforcea forcea 0 1p
rforcea forcea 0 1g
csensea sensea 0 1p
xa vin 0 0 vouta vrefa forcea sensea 0 0 0 0 pora polrail
rloada vouta 0 1.2k
rrefb vrefs vrefb 10k
cforceb forceb 0 1p
rforceb forceb 0 1g
csenseb senseb 0 1p
xb vin 0 0 voutb vrefb forceb senseb 0 0 0 0 porb polrail
rloadb voutb 0 1.2k
ipusha 0 xa.xls.y pwl(0 1u 6u 1u 6.1u 0)
ipulla xa.xls.x 0 pwl(0 1u 6u 1u 6.1u 0)
ipushb 0 xb.xls.x pwl(0 1u 6u 1u 6.1u 0)
ipullb xb.xls.y 0 pwl(0 1u 6u 1u 6.1u 0)

.control
set num_threads=1
save v(vout) v(vouta) v(voutb) v(xdut.g) v(xdut.nrm) v(xdut.bot)
tran 10n 28u
.include reg_meas.inc
.include stress_meas.inc
.endc
.end
