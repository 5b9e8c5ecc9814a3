meas tran t_ramp when v(mark)=0.999 rise=1
let outside = (abs(v(vout) - vnom) gt 0.02 * vnom) * time
let t_last = vecmax(outside)
meas tran peak max v(vout)
let vout_peak = peak
let t_start_us = (t_last - t_ramp) * 1e6
if t_start_us lt 0
  let t_start_us = 0
end
echo "t_start_us = $&t_start_us"
echo "vout_peak = $&vout_peak"
