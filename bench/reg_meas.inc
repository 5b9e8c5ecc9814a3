* each level read once the output has held still over the 0.5 us before
meas tran v1_hi max v(vout) from=17.5u to=18u
meas tran v1_lo min v(vout) from=17.5u to=18u
meas tran v10_hi max v(vout) from=25.5u to=26u
meas tran v10_lo min v(vout) from=25.5u to=26u
let drift_mv = max(v1_hi - v1_lo, v10_hi - v10_lo) * 1000
meas tran vout_1ma avg v(vout) from=18u to=19.9u
meas tran vout_10ma avg v(vout) from=26u to=28u
* power-up with vcore late and the logic in reset
meas tran peak max v(vout) from=0 to=19.9u
let vout_peak = peak
* avg clamps a window past the end of the run: print only from a run that reached it
meas tran v_end find v(vout) at=27.9u
echo "drift_mv = $&drift_mv"
echo "vout_peak = $&vout_peak"
* no vector named vout: it would hide the node from later measures
if (drift_mv lt 0.5) and (v_end gt 0)
  echo "vout = $&vout_1ma"
  echo "vout = $&vout_10ma"
end
meas tran va_min min v(vouta) from=10u to=28u
meas tran vb_min min v(voutb) from=10u to=28u
meas tran va_max max v(vouta) from=10u to=28u
meas tran vb_max max v(voutb) from=10u to=28u
let vout_nc_min = va_min
if vb_min lt va_min
  let vout_nc_min = vb_min
end
let vout_nc_max = va_max
if vb_max gt va_max
  let vout_nc_max = vb_max
end
echo "vout_nc_min = $&vout_nc_min"
echo "vout_nc_max = $&vout_nc_max"
