polrail por: power-up with rst_n tied high, the logic's flops started either way
.include ../spice/blocks.inc
.include tm_logic.inc

* vcore_first = 0: vin ramps in 5 us and vcore from 8 us; 1: vcore ramps in 1 us, vin from 1 to 6 us
* start = 1: the flops come up holding a full key, tm set; 0: all clear
.param t_vin = {vcore_first * 1u}
.param t_vcore = {(1 - vcore_first) * 8u}
vin vin 0 pwl(0 0 {t_vin} 0 {t_vin + 5u} {vdd})
vcore vcore 0 pwl(0 0 {t_vcore} 0 {t_vcore + 1u} {vcore})

* tester idle from t = 0: rst_n high, tck and tdi low
vrs rs 0 1.2
rrs rs rst_n 50
rck 0 tck 50
rdi 0 tdi 50
xlogic tck tdi rst_n por_n vcore 0 tm tm_b tm_logic start={start}

* force pad unbonded, 1 mA load
vrefs vrefs 0 0.6
rref vrefs vref 10k
cforce force 0 1p
rforce force 0 1g
csense sense 0 1p
* range select from the core logic through inverters on vcore, as tm:
* vsel = 1 selects 0.90 V
.param vsel=0
.csparam vnom={1.2 - 0.3*vsel}
esel rs_in 0 vcore 0 {1 - vsel}
eselb rs_inb 0 vcore 0 {vsel}
xisel rs_in vs vcore 0 core_inv
xiselb rs_inb vs_b vcore 0 core_inv

xdut vin 0 vcore vout vref force sense tm tm_b vs vs_b por_n polrail
rload vout 0 1.2k

* both supplies up, for the measures below
vmark mark 0 pwl(0 0 {max(t_vin + 5u, t_vcore + 1u)} 0 {max(t_vin + 5u, t_vcore + 1u) + 1n} 1)

.control
set num_threads=1
save v(vout) v(vin) v(vcore) v(por_n) v(tm) v(xdut.nrm) v(xdut.tst) v(mark)
tran 10n 16u
.include por_meas.inc
.endc
.end
