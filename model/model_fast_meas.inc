* the 1 ns step at 12.5 us, from a level still over the 0.3 us before it
meas tran fast_before find v(vout) at=12.49u
meas tran fast_hi max v(vout) from=12.19u to=12.49u
meas tran fast_lo min v(vout) from=12.19u to=12.49u
meas tran fast_min min v(vout) from=12.5u to=12.9u
meas tran fast_end find v(vout) at=12.89u
let fast_drift_mv = (fast_hi - fast_lo) * 1000
let undershoot_1ns_mv = (fast_before - fast_min) * 1000
echo "fast_drift_mv = $&fast_drift_mv"
if (fast_end gt 0) and (fast_drift_mv lt 0.5)
  echo "undershoot_1ns_mv = $&undershoot_1ns_mv"
end
