bias block: start-up on a vin ramp, unit current, supply current
.param tramp=1u
.csparam trampv={tramp}
.include spice/bias.spice
vin vin 0 pwl(0 0 {tramp} {vdd})
* bias supply current
vib vin vinb 0
x1 vinb 0 vbp ns bias
* unit mirror, current read in vu
xu0 du vbp vin vin sg13_hv_pmos w=8u l=2u ng=2
vu du 0 0
* gate load, 39 more units
xu1 0 vbp vin vin sg13_hv_pmos w=8u l=2u ng=2
xu2 0 vbp vin vin sg13_hv_pmos w=8u l=2u ng=2
xu3 0 vbp vin vin sg13_hv_pmos w=8u l=2u ng=2
xu4 0 vbp vin vin sg13_hv_pmos w=8u l=2u ng=2
xu5 0 vbp vin vin sg13_hv_pmos w=8u l=2u ng=2
xu6 0 vbp vin vin sg13_hv_pmos w=8u l=2u ng=2
xu7 0 vbp vin vin sg13_hv_pmos w=8u l=2u ng=2
xu8 0 vbp vin vin sg13_hv_pmos w=8u l=2u ng=2
xu9 0 vbp vin vin sg13_hv_pmos w=8u l=2u ng=2
xu10 0 vbp vin vin sg13_hv_pmos w=8u l=2u ng=2
xu11 0 vbp vin vin sg13_hv_pmos w=8u l=2u ng=2
xu12 0 vbp vin vin sg13_hv_pmos w=8u l=2u ng=2
xu13 0 vbp vin vin sg13_hv_pmos w=8u l=2u ng=2
xu14 0 vbp vin vin sg13_hv_pmos w=8u l=2u ng=2
xu15 0 vbp vin vin sg13_hv_pmos w=8u l=2u ng=2
xu16 0 vbp vin vin sg13_hv_pmos w=8u l=2u ng=2
xu17 0 vbp vin vin sg13_hv_pmos w=8u l=2u ng=2
xu18 0 vbp vin vin sg13_hv_pmos w=8u l=2u ng=2
xu19 0 vbp vin vin sg13_hv_pmos w=8u l=2u ng=2
xu20 0 vbp vin vin sg13_hv_pmos w=8u l=2u ng=2
xu21 0 vbp vin vin sg13_hv_pmos w=8u l=2u ng=2
xu22 0 vbp vin vin sg13_hv_pmos w=8u l=2u ng=2
xu23 0 vbp vin vin sg13_hv_pmos w=8u l=2u ng=2
xu24 0 vbp vin vin sg13_hv_pmos w=8u l=2u ng=2
xu25 0 vbp vin vin sg13_hv_pmos w=8u l=2u ng=2
xu26 0 vbp vin vin sg13_hv_pmos w=8u l=2u ng=2
xu27 0 vbp vin vin sg13_hv_pmos w=8u l=2u ng=2
xu28 0 vbp vin vin sg13_hv_pmos w=8u l=2u ng=2
xu29 0 vbp vin vin sg13_hv_pmos w=8u l=2u ng=2
xu30 0 vbp vin vin sg13_hv_pmos w=8u l=2u ng=2
xu31 0 vbp vin vin sg13_hv_pmos w=8u l=2u ng=2
xu32 0 vbp vin vin sg13_hv_pmos w=8u l=2u ng=2
xu33 0 vbp vin vin sg13_hv_pmos w=8u l=2u ng=2
xu34 0 vbp vin vin sg13_hv_pmos w=8u l=2u ng=2
xu35 0 vbp vin vin sg13_hv_pmos w=8u l=2u ng=2
xu36 0 vbp vin vin sg13_hv_pmos w=8u l=2u ng=2
xu37 0 vbp vin vin sg13_hv_pmos w=8u l=2u ng=2
xu38 0 vbp vin vin sg13_hv_pmos w=8u l=2u ng=2
xu39 0 vbp vin vin sg13_hv_pmos w=8u l=2u ng=2
.control
set num_threads=1
save v(vin) i(vu) i(vib) v(x1.vs) v(ns)
* ramp of tramp, 20 us settling
let tstop = trampv+20e-6
let tm = tstop-0.1e-6
tran 5n $&tstop
meas tran vfin find v(vin) at=$&tm
let v90 = 0.9*vfin
meas tran t90 when v(vin)=$&v90 cross=1
meas tran ifin find i(vu) at=$&tm
meas tran ibfin find i(vib) at=$&tm
let err = abs(i(vu)/ifin-1)
meas tran tset when err=0.02 cross=last
let t_start_us = (tset-t90)*1e6
if t_start_us < 0.001
  let t_start_us = 0.001
end
* drop across rb, and the start-up node, which must sit low once the core runs
let vrb = v(vin)-v(x1.vs)
meas tran vrbfin find vrb at=$&tm
meas tran nsfin find v(ns) at=$&tm
let iunit_ua = ifin*1e6
let ibias_ua = ibfin*1e6
let vrb_mv = vrbfin*1e3
let ns_mv = nsfin*1e3
echo "iunit_ua = $&iunit_ua"
echo "ibias_ua = $&ibias_ua"
echo "t_start_us = $&t_start_us"
echo "vrb_mv = $&vrb_mv"
echo "ns_mv = $&ns_mv"
* 200 us ramp
alterparam tramp=200u
reset
let tstop = trampv+60e-6
let tm = tstop-0.1e-6
tran 50n $&tstop
meas tran vfin2 find v(vin) at=$&tm
let v90 = 0.9*vfin2
meas tran t90s when v(vin)=$&v90 cross=1
meas tran ifin2 find i(vu) at=$&tm
let err = abs(i(vu)/ifin2-1)
meas tran tset2 when err=0.02 cross=last
let t_start_slow_us = (tset2-t90s)*1e6
if t_start_slow_us < 0.001
  let t_start_slow_us = 0.001
end
let iunit_slow_ua = ifin2*1e6
echo "iunit_slow_ua = $&iunit_slow_ua"
echo "t_start_slow_us = $&t_start_slow_us"
.endc
.end
