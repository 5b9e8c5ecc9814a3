* loop gain from the error at the amplifier's inputs, loop unbroken
ac dec 40 10k 1g
set loopplot = $curplot
let loop = v(xdut.fb) / (v(xdut.inp) - v(xdut.fb))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_deg at=ugf
meas ac gain_dc find loop_db at=10k
let loop_test = v(xdt.fb) / (v(xdt.inp) - v(xdt.fb))
let loop_test_db = db(loop_test)
let loop_test_deg = 180 / pi * cph(loop_test)
meas ac ugf_test when loop_test_db=0 fall=1
meas ac phase_test find loop_test_deg at=ugf_test
let pm_deg = 180 + phase_ugf
let pm_test_deg = 180 + phase_test
let ugf_mhz = ugf / 1e6

* nulling-resistor zero, wz = 1 / (cc (rc - 1/gm7)), from node voltages alone.
* kcl at g in both sweeps, gm7 v(n1) + (v(g) - v(n1)) yc + v(g) yl = i injected,
* with yc = s cc / (1 + rho) and rho = s rc cc read across rc and cc, gives
* gm7 - yc = 1 / a, a = n1b - gb n1a / ga: real and imaginary parts give gm7 and cc
alter vrefs acmag=0
alter iinj acmag=1
ac dec 40 10k 1g
let n1a = {$loopplot}.v(xdut.n1)
let ga = {$loopplot}.v(xdut.g)
let nca = {$loopplot}.v(xdut.xcomp.nc)
let rho = (n1a - nca) / (nca - ga)
let w = 2 * pi * frequency
let u = j(w) / (1 + rho)
let inva = 1 / (v(xdut.n1) - v(xdut.g) * n1a / ga)
let cc_f = -imag(inva) / imag(u)
let gm7_s = real(inva) + cc_f * real(u)
let rc_ohm = real(rho / (j(w) * cc_f))
let fz_hz = 1 / (2 * pi * cc_f * (rc_ohm - 1 / gm7_s))
let ugf_now = {$loopplot}.ugf
meas ac fz find fz_hz at=ugf_now
meas ac cc_at find cc_f at=ugf_now
meas ac gm7_at find gm7_s at=ugf_now
meas ac rc_at find rc_ohm at=ugf_now
let wz_over_wt = fz / ugf_now
let cc_pf = cc_at * 1e12
let gm7_ms = gm7_at * 1e3
let rc_kohm = rc_at / 1e3
echo "wz_over_wt = $&wz_over_wt"
echo "gm7_ms = $&gm7_ms"
echo "cc_pf = $&cc_pf"
echo "rc_kohm = $&rc_kohm"
setplot $loopplot
echo "pm_deg = $&pm_deg"
echo "pm_test_deg = $&pm_test_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "gain_db = $&gain_dc"

* gain margin at the first phase crossing of -180 deg, printed only where the sweep has one
let phase_low = vecmin(loop_deg)
if phase_low lt -180
  meas ac f180 when loop_deg=-180 fall=1
  meas ac loop_at_180 find loop_db at=f180
  let gain_margin_db = -loop_at_180
  echo "gain_margin_db = $&gain_margin_db"
end

* extra capacitance at vout: the largest step that keeps 55 deg, steps in pF
alter vrefs acmag=1
alter iinj acmag=0
set cext_held = 0
set cext_ok = 1
foreach step 100 200 500 1000 1500 2000 3000 5000
  let cext_f = $step * 1e-12
  alter cext = $&cext_f
  ac dec 20 1meg 1g
  let extra = v(xdut.fb) / (v(xdut.inp) - v(xdut.fb))
  let extra_db = db(extra)
  let extra_deg = 180 / pi * cph(extra)
  meas ac ugf_extra when extra_db=0 fall=1
  meas ac phase_extra find extra_deg at=ugf_extra
  let pm_extra = 180 + phase_extra
  echo "extra $step pF: pm $&pm_extra deg"
  if pm_extra lt 55
    set cext_ok = 0
  end
  if $cext_ok = 1
    set cext_held = $step
  end
end
echo "cext_max_pf = $cext_held"
setplot $loopplot
