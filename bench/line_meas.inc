* vin falls at 8 us and rises at 11.5 us; the output and the pull-up bias
* must be still over the 0.5 us before each edge
meas tran v_before find v(vout) at=7.99u
meas tran v_hi max v(vout) from=7.49u to=7.99u
meas tran v_lo min v(vout) from=7.49u to=7.99u
meas tran b_hi max pullup from=7.49u to=7.99u
meas tran b_lo min pullup from=7.49u to=7.99u
meas tran w_hi max v(vout) from=10.99u to=11.49u
meas tran w_lo min v(vout) from=10.99u to=11.49u
let drift_mv = max(max(v_hi - v_lo, b_hi - b_lo), w_hi - w_lo) * 1000

* both edges and what follows them
meas tran v_low min v(vout) from=8u to=15u
meas tran v_high max v(vout) from=8u to=15u
let vout_min = v_low
let vout_max = v_high
let dev_mv = max(v_before - v_low, v_high - v_before) * 1000

* figures only from a run that reaches its end, from a settled start
meas tran v_end find v(vout) at=14.9u
echo "drift_mv = $&drift_mv"
if (v_end gt 0) and (drift_mv lt 0.5)
  echo "vout_min = $&vout_min"
  echo "vout_max = $&vout_max"
  echo "dev_mv = $&dev_mv"
end
