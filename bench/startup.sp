polrail startup: output settling after a vin ramp
.include ../spice/blocks.inc
.include core_inv.inc

vin vin 0 pwl(0 0 {tramp} {vdd})
vcore vcore 0 {vcore}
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
* digital load as a resistor, so it draws nothing before the output rises
.param rload=120
rload vout 0 {rload}

* end of the ramp, for the measure below
vmark mark 0 pwl(0 0 {tramp} 1)

* 300 us, or half the ramp again for the millisecond ramps of make startup-ms
.csparam tstop={max(300u, 1.5*tramp)}
.csparam tstep={max(100n, tramp/2000)}

.control
set num_threads=1
save v(vout) v(mark)
tran $&tstep $&tstop
.include startup_meas.inc
wrdata startup.dat v(vout) v(mark)
.endc
.end
