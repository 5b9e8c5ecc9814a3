* loop gain from the error at the amplifier's inputs, loop unbroken
let loop = v(xdut.fb) / (v(xdut.inp) - v(xdut.fb))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_deg at=ugf
meas ac gain_dc find loop_db at=10k
* nulling-resistor zero, wz = 1 / (cc (rc - 1/gm7))
let cc_rc = mag(v(xdut.n1) - v(xdut.xcomp.nc)) / mag(v(xdut.xcomp.nc) - v(xdut.g)) / (2 * pi * frequency)
meas ac rc_cc find cc_rc at=ugf
let fz = 1 / (2 * pi * rc_cc * (1 - 1 / $gm7_rc))
let loop_test = v(xdt.fb) / (v(xdt.inp) - v(xdt.fb))
let loop_test_db = db(loop_test)
let loop_test_deg = 180 / pi * cph(loop_test)
meas ac ugf_test when loop_test_db=0 fall=1
meas ac phase_test find loop_test_deg at=ugf_test
let pm_deg = 180 + phase_ugf
let pm_test_deg = 180 + phase_test
let ugf_mhz = ugf / 1e6
let wz_over_wt = fz / ugf
echo "pm_deg = $&pm_deg"
echo "pm_test_deg = $&pm_test_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "gain_db = $&gain_dc"
echo "wz_over_wt = $&wz_over_wt"
