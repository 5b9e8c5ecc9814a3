polrail ac: regulation-loop gain, phase margin, zero over unity gain
.include ../spice/polrail.spice
.include core_inv.inc

.param iload=10m

vin vin 0 {vdd}
vcore vcore 0 {vcore}
vrefs vrefs 0 dc 0.6 ac 1
rref vrefs vref 10k
vforce vforces 0 1.2
rforce vforces force 1k
csense sense 0 5p

xitm vcore tm vcore 0 core_inv
xitmb 0 tm_b vcore 0 core_inv

xdut vin 0 vcore vout vref force sense tm tm_b polrail
il vout 0 {iload}

.control
set num_threads=1
op
let gm7_rc = @n.xdut.xea.xm7.nsg13_hv_nmos[gm] / @n.xdut.xcomp.xm16.nsg13_hv_nmos[gds]
set gm7_rc = "$&gm7_rc"
ac dec 40 10k 1g
* loop gain from the error at the amplifier's inputs, loop unbroken
let loop = v(xdut.fb) / (v(xdut.inp) - v(xdut.fb))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_deg at=ugf
meas ac gain_dc find loop_db at=10k
* zero of the nulling resistor, equation 28
let cc_rc = mag(v(xdut.n1) - v(xdut.xcomp.nc)) / mag(v(xdut.xcomp.nc) - v(xdut.g)) / (2 * pi * frequency)
meas ac rc_cc find cc_rc at=ugf
let fz = 1 / (2 * pi * rc_cc * (1 - 1 / $gm7_rc))
let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf / 1e6
let wz_over_wt = fz / ugf
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "gain_db = $&gain_dc"
echo "wz_over_wt = $&wz_over_wt"
.endc
.end
