* the regulator with its loop held open at the 1 mA operating point of the step bench:
* vout, g and n1 forced, so each source current is one block's response
.include ../spice/polrail.spice
.include ../bench/core_inv.inc

xitm vcore tm vcore 0 core_inv
xitmb 0 tm_b vcore 0 core_inv
esel rs_in 0 vcore 0 {1 - vsel}
eselb rs_inb 0 vcore 0 {vsel}
xisel rs_in vs vcore 0 core_inv
xiselb rs_inb vs_b vcore 0 core_inv
xdut vin 0 vcore vout vref force sense tm tm_b vs vs_b por_n polrail
vcore vcore 0 {vcore}
vforce forcer 0 dc {1.2 - 0.3*vsel} ac 0
rforce forcer force 1k
csense sense 0 5p

* swept sources in series with the levels, so every sweep is relative
vin vin vinx dc 0 ac 0
vinb vinx 0 dc {vdd} pwl(0 0 1u {vdd})
vref vrefr refx dc 0 ac 0
vrefb refx 0 0.6
rref vrefr vref 10k
vo vout voutx dc 0 ac 0
vob voutx 0 {vout_op}
vg xdut.g gx dc 0 ac 0
vgb gx 0 {g_op}
vn1 xdut.n1 n1x dc 0 ac 0
vn1b n1x 0 {n1_op}
ib6 0 xdut.b6 dc 0 ac 0
ia 0 xdut.xea.a dc 0 ac 0
ifb 0 xdut.fb dc 0 ac 0
isoft 0 xdut.xea.vsoft dc 0 ac 0

* switches held in normal mode and in the run's range: an operating point
* alone can leave the level shifter's latches in either state
vnrm xdut.nrm vin 0
vnrmb xdut.nrm_b 0 0
vtst xdut.tst 0 0
vtstb xdut.tst_b vin 0
ehsel xdut.sel 0 vin 0 {vsel}
ehselb xdut.sel_b 0 vin 0 {1 - vsel}

* the range's target, and the rise of vout that puts fb at the test-mode
* common mode, where beta = 1 holds fb at the target
.param vnom={1.2 - 0.3*vsel}
.csparam sel_on={vsel}
.csparam sel_off={1 - vsel}
.csparam vo_test={vnom * (vnom / 0.6 - 1)}
.csparam ref_low={vnom - 0.65}
.csparam ref_high={vnom - 0.55}
.csparam lead_scale={vnom / 1.2}

* b6 and a held at ac ground only while the gate capacitance is split
cb6h xdut.b6 0 1e-18
cah xdut.xea.a 0 1e-18

* vbp held only while b6 is swept, vsoft only while its charge current is
* read: 1 GOhm leaves each free
rbp xdut.vbp vbpx 1e9
vbp vbpx 0 {vbp_op}
rsoft xdut.xea.vsoft softx 1e9
vsoft softx 0 {vout_op}

.control
set num_threads=1
option numdgt=10
set wr_singlescale
set wr_vecnames

op
let beta = v(xdut.fb) / v(vout)
let beta12 = v(xdut.t12) / v(vout)
let beta09 = v(xdut.t09) / v(vout)
let vcm = (v(xdut.inp) + v(xdut.fb)) / 2
let io = i(vo)
let vbp = v(xdut.vbp)
let vout_test = v(vout) + vo_test
echo "op beta $&beta"
echo "op beta12 $&beta12"
echo "op beta09 $&beta09"
echo "op vout_test $&vout_test"
echo "op vcm $&vcm"
echo "op io $&io"
echo "op vbp $&vbp"
let supply = v(vin)
let supply_neg = -v(vin)
set vpos = $&supply
set vneg = $&supply_neg

* first stage: output current against the differential input, n1 held,
* at the normal common mode and at the test-mode one (vout raised by vo_test)
dc vref 0 -0.4 -0.01
let vd = v(xdut.inp) - v(xdut.fb)
wrdata stage1_low.txt vd i(vn1)
dc vref 0 0.4 0.01
let vd = v(xdut.inp) - v(xdut.fb)
wrdata stage1_high.txt vd i(vn1)
alter vo dc = $&vo_test
dc vref $&ref_low $&ref_high 0.01
let vd = v(xdut.inp) - v(xdut.fb)
wrdata stage1_test.txt vd i(vn1)
alter vo dc = 0

* second stage: net gate current and first-stage current against n1
dc vn1 0 -0.76 -0.02
wrdata stage2_low.txt v(xdut.n1) i(vg) i(vn1)
dc vn1 0 0.8 0.02
wrdata stage2_high.txt v(xdut.n1) i(vg) i(vn1)

* soft-start charge current against n1, vsoft held above the (+) input
alter rsoft resistance = 1e-3
dc vn1 0 -0.76 -0.02
wrdata soft_low.txt v(xdut.n1) i(vsoft)
dc vn1 0 0.8 0.02
wrdata soft_high.txt v(xdut.n1) i(vsoft)

* the soft-start device's lead: with fb lowered step by step, the vsoft at which
* the first stage's current returns to its level at the operating point; vout
* moves by the steps times vnom / 1.2, so fb takes the same steps in both ranges
foreach dv 0 -0.005 -0.01 -0.02 -0.04 -0.07 -0.12 -0.2 -0.35 -0.6
  let shift = $dv * lead_scale
  alter vo dc = $&shift
  dc vsoft 0 0.8 0.02
  wrdata lead_{$dv}.txt v(xdut.fb) v(xdut.inp) i(vn1)
end
alter vo dc = 0
alter rsoft resistance = 1e9

* xm7b against a, then the pull-up against b6 with vbp held
dc ia 0 -8u -0.4u
wrdata xm7b_low.txt v(xdut.xea.a) i(vg)
dc ia 0 4u 0.4u
wrdata xm7b_high.txt v(xdut.xea.a) i(vg)
alter rbp resistance = 1e-3
dc ib6 0 -30u -1u
wrdata pullup_low.txt v(xdut.b6) i(vg)
dc ib6 0 30u 1u
wrdata pullup_high.txt v(xdut.b6) i(vg)
alter rbp resistance = 1e9

* follower: gate swept with vout at its level and 0.1 V below
dc vg 0 -0.5 -0.005
wrdata follower_low.txt v(xdut.g) i(vo) i(vg)
dc vg 0 0.6 0.005
wrdata follower_high.txt v(xdut.g) i(vo) i(vg)
alter vo dc = -0.1
dc vg -0.1 0.5 0.005
wrdata follower_body.txt v(xdut.g) i(vo)
alter vo dc = 0

* supply: the forced nodes' currents against vin
dc vin 0 0.05 0.05
wrdata supply.txt v(vin) i(vo) i(vg) i(vn1)

* n1 driven at 1 MHz: gm7, cc, rc and the n1 capacitance
alter vn1 acmag = 1
ac lin 1 1meg 1meg
let nc_re = real(v(xdut.xcomp.nc))
let nc_im = imag(v(xdut.xcomp.nc))
let ig_re = real(i(vg))
let ig_im = imag(i(vg))
let i1_re = real(i(vn1))
let i1_im = imag(i(vn1))
echo "ac_n1 $&nc_re $&nc_im $&ig_re $&ig_im $&i1_re $&i1_im"

* the other range's nulling resistor and divider tap, the select switches turned:
* its first stage saturates, but n1 and g are held
alter ehsel gain = $&sel_off
alter ehselb gain = $&sel_on
ac lin 1 1meg 1meg
let nc_re = real(v(xdut.xcomp.nc))
let nc_im = imag(v(xdut.xcomp.nc))
let ig_re = real(i(vg))
let ig_im = imag(i(vg))
let i1_re = real(i(vn1))
let i1_im = imag(i(vn1))
echo "ac_n1_other $&nc_re $&nc_im $&ig_re $&ig_im $&i1_re $&i1_im"
alter vn1 acmag = 0
alter ifb acmag = 1
ac lin 1 1meg 1meg
let h_re = real(v(xdut.fb))
let h_im = imag(v(xdut.fb))
echo "ac_path div_other $&h_re $&h_im"
alter ifb acmag = 0
alter ehsel gain = $&sel_on
alter ehselb gain = $&sel_off

* g driven at 1 MHz over the gate levels, alone and then with vout, b6 and a
* held: read on the gate current alone, since the follower's own current lags its gate
alter cb6h c = 1
alter cah c = 1
alter vg acmag = 1
foreach dg -0.5 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.3
  alter vg dc = $dg
  alter vo acmag = 0
  ac lin 1 1meg 1meg
  let nc_re = real(v(xdut.xcomp.nc))
  let nc_im = imag(v(xdut.xcomp.nc))
  let ig_re = real(i(vg))
  let ig_im = imag(i(vg))
  let io_re = real(i(vo))
  let io_im = imag(i(vo))
  echo "ac_g $dg $&nc_re $&nc_im $&ig_re $&ig_im $&io_re $&io_im"
  alter vo acmag = 1
  ac lin 1 1meg 1meg
  let ig_re = real(i(vg))
  let ig_im = imag(i(vg))
  let io_re = real(i(vo))
  let io_im = imag(i(vo))
  echo "ac_gout $dg $&ig_re $&ig_im $&io_re $&io_im"
end
alter vg dc = 0

alter vg acmag = 0
alter vo acmag = 0
alter cb6h c = 1e-18
alter cah c = 1e-18

* vout driven: b6 and a coupling, output capacitance, and the first stage's
* response to fb, whose mirror half lags; two decade sweeps give 1, 3, 10, 30,
* 100 and 300 MHz at the cost of two operating points
alter vo acmag = 1
foreach f 1meg 3meg
  let stop = $f * 100
  ac dec 1 $f $&stop
  let k = 0
  while k < length(frequency)
    let b6_re = real(v(xdut.b6)[k])
    let b6_im = imag(v(xdut.b6)[k])
    let a_re = real(v(xdut.xea.a)[k])
    let a_im = imag(v(xdut.xea.a)[k])
    let io_re = real(i(vo)[k])
    let io_im = imag(i(vo)[k])
    let fb_re = real(v(xdut.fb)[k])
    let fb_im = imag(v(xdut.fb)[k])
    let i1_re = real(i(vn1)[k])
    let i1_im = imag(i(vn1)[k])
    let fr = real(frequency[k])
    echo "ac_out $&fr $&b6_re $&b6_im $&a_re $&a_im $&io_re $&io_im $&fb_re $&fb_im $&i1_re $&i1_im"
    let k = k + 1
  end
end
alter vo acmag = 0

* 1 A into b6, then into a: coupling capacitance to vout
alter ib6 acmag = 1
ac lin 1 1meg 1meg
let z_re = real(v(xdut.b6))
let z_im = imag(v(xdut.b6))
let io_re = real(i(vo))
let io_im = imag(i(vo))
echo "ac_b6 $&z_re $&z_im $&io_re $&io_im"
ac lin 1 100meg 100meg
let fr = real(frequency)
let b_re = real(v(xdut.b6))
let b_im = imag(v(xdut.b6))
let ig_re = real(i(vg))
let ig_im = imag(i(vg))
echo "ac_b6g $&fr $&b_re $&b_im $&ig_re $&ig_im"
alter ib6 acmag = 0
alter ia acmag = 1
ac lin 1 1meg 1meg
let z_re = real(v(xdut.xea.a))
let z_im = imag(v(xdut.xea.a))
let io_re = real(i(vo))
let io_im = imag(i(vo))
echo "ac_a $&z_re $&z_im $&io_re $&io_im"
alter ia acmag = 0

* vin driven: supply coupling into vout, g and n1, and b6 and a against their
* references vbp and na, which follow vin
alter vin acmag = 1
ac dec 1 1meg 10meg
let k = 0
while k < length(frequency)
  let fr = real(frequency[k])
  let io_re = real(i(vo)[k])
  let io_im = imag(i(vo)[k])
  let ig_re = real(i(vg)[k])
  let ig_im = imag(i(vg)[k])
  let i1_re = real(i(vn1)[k])
  let i1_im = imag(i(vn1)[k])
  let b6_re = real(v(xdut.b6)[k] - v(xdut.vbp)[k])
  let b6_im = imag(v(xdut.b6)[k] - v(xdut.vbp)[k])
  let a_re = real(v(xdut.xea.a)[k] - v(xdut.xea.na)[k])
  let a_im = imag(v(xdut.xea.a)[k] - v(xdut.xea.na)[k])
  echo "ac_vin $&fr $&io_re $&io_im $&ig_re $&ig_im $&i1_re $&i1_im $&b6_re $&b6_im $&a_re $&a_im"
  let k = k + 1
end

* filters and paths of the switches at 1 MHz: vref to inp, fb and vsoft fed
* by 1 A, then in test mode force to inp, fb fed, and vout to sense
alter vref acmag = 1
ac lin 1 1meg 1meg
let h_re = real(v(xdut.inp))
let h_im = imag(v(xdut.inp))
echo "ac_path ref $&h_re $&h_im"
alter vref acmag = 0
alter ifb acmag = 1
ac lin 1 1meg 1meg
let h_re = real(v(xdut.fb))
let h_im = imag(v(xdut.fb))
echo "ac_path div $&h_re $&h_im"
alter ifb acmag = 0
alter isoft acmag = 1
ac lin 1 10meg 10meg
let h_re = real(v(xdut.xea.vsoft))
let h_im = imag(v(xdut.xea.vsoft))
echo "ac_soft $&h_re $&h_im"
alter isoft acmag = 0
alter vnrm dc = $vneg
alter vnrmb dc = $vpos
alter vtst dc = $vpos
alter vtstb dc = $vneg
alter vforce acmag = 1
ac lin 1 1meg 1meg
let h_re = real(v(xdut.inp))
let h_im = imag(v(xdut.inp))
echo "ac_path force $&h_re $&h_im"
alter vforce acmag = 0
alter ifb acmag = 1
ac lin 1 1meg 1meg
let h_re = real(v(xdut.fb))
let h_im = imag(v(xdut.fb))
echo "ac_path fbs $&h_re $&h_im"
alter ifb acmag = 0
alter vo acmag = 1
ac lin 1 1meg 1meg
let h_re = real(v(sense))
let h_im = imag(v(sense))
echo "ac_path sense $&h_re $&h_im"
alter vo acmag = 0
alter vnrm dc = 0
alter vnrmb dc = 0
alter vtst dc = 0
alter vtstb dc = 0

* the bias core's start on the 1 us vin ramp, the forced nodes at rest
alter vob dc = 0
alter vgb dc = 0
alter vn1b dc = 0
tran 5n 1u
wrdata start.txt v(vin) v(xdut.rst)
.endc
