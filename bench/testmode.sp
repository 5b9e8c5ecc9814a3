polrail testmode: offset read against the closed-loop error at 1 mA
.include ../spice/blocks.inc
.include tm_logic.inc

vin vin 0 pwl(0 0 1u {vdd})
vcore vcore 0 pwl(0 0 1u 0 1.5u {vcore})

* reference, tester force and sense
vrefs vrefs 0 0.6
rref vrefs vref 10k
vforce vforces 0 {1.2 - 0.3*vsel}
rforce vforces force 1k
csense sense 0 10p

* tester pins: reset until 3 us, key b4e1 msb first from 6 us at 10 MHz,
* reset again at 12.5 us with tck held low
vck ck 0 pulse(0 1.2 6u 1n 1n 49n 100n 16)
vdi di 0 pwl(0 0 5.95u 0 5.951u 1.2 6.05u 1.2 6.051u 0 6.15u 0 6.151u 1.2
+ 6.35u 1.2 6.351u 0 6.45u 0 6.451u 1.2 6.55u 1.2 6.551u 0 6.75u 0 6.751u 1.2
+ 7.05u 1.2 7.051u 0 7.45u 0 7.451u 1.2)
vrs rs 0 pwl(0 0 3u 0 3.001u 1.2 12.5u 1.2 12.501u 0)
rck ck tck 50
rdi di tdi 50
rrs rs rst_n 50

xlogic tck tdi rst_n por_n vcore 0 tm tm_b tm_logic
* range select from the core logic through inverters on vcore, as tm:
* vsel = 1 selects 0.90 V
.param vsel=0
.csparam vnom={1.2 - 0.3*vsel}
esel rs_in 0 vcore 0 {1 - vsel}
eselb rs_inb 0 vcore 0 {vsel}
xisel rs_in vs vcore 0 core_inv
xiselb rs_inb vs_b vcore 0 core_inv

xdut vin 0 vcore vout vref force sense tm tm_b vs vs_b por_n polrail
il vout 0 pwl(0 0 1.5u 0 2u 1m)

.control
set num_threads=1
save v(vout) v(sense) v(force) v(tm)
tran 20n 16u
.include testmode_meas.inc
wrdata testmode.dat v(vout) v(sense) v(force) v(tm)
.endc
.end
