polrail startup: output settling after a vin ramp
.include ../spice/polrail.spice
.include core_inv.inc

vin vin 0 pwl(0 0 {tramp} {vdd})
vcore vcore 0 {vcore}
vrefs vrefs 0 0.6
rref vrefs vref 10k
vforce vforces 0 1.2
rforce vforces force 1k
csense sense 0 5p

xitm vcore tm vcore 0 core_inv
xitmb 0 tm_b vcore 0 core_inv

xdut vin 0 vcore vout vref force sense tm tm_b polrail
* 10 mA digital load as a resistor, so it draws nothing before the output rises
rload vout 0 120

* end of the ramp, for the measure below
vmark mark 0 pwl(0 0 {tramp} 1)

.control
set num_threads=1
save v(vout) v(mark)
tran 20n 300u
meas tran t_ramp when v(mark)=0.999 rise=1
let outside = (abs(v(vout) - 1.2) gt 0.024) * time
let t_last = vecmax(outside)
meas tran vout_peak max v(vout)
let t_start_us = (t_last - t_ramp) * 1e6
if t_start_us lt 0
  let t_start_us = 0
end
echo "t_start_us = $&t_start_us"
.endc
.end
