* settled at 1.20 V over the 0.5 us before the change down at 10 us
meas tran v_hi max v(vout) from=9.5u to=10u
meas tran v_lo min v(vout) from=9.5u to=10u
let drift_mv = (v_hi - v_lo) * 1000

* down: lowest output, and the last time it is more than 2% from 0.90 V
meas tran v_down min v(vout) from=10u to=30u
let out_down = (abs(v(vout) - 0.9) gt 0.018) * (time gt 10u) * (time lt 30u) * time
let down_settle_us = (vecmax(out_down) - 10u) * 1e6

* up at 30 us: highest output, and the last time more than 2% from 1.20 V
meas tran v_up max v(vout) from=30u to=50u
let out_up = (abs(v(vout) - 1.2) gt 0.024) * (time gt 30u) * time
let up_settle_us = (vecmax(out_up) - 30u) * 1e6

* figures only from a run that reaches its end, settled before the change;
* a change that never settles reads the whole window, 20 us
meas tran v_end find v(vout) at=49.9u
echo "drift_mv = $&drift_mv"
if (drift_mv lt 0.5) and (v_end gt 0)
  echo "down_min_v = $&v_down"
  echo "down_settle_us = $&down_settle_us"
  echo "up_max_v = $&v_up"
  echo "up_settle_us = $&up_settle_us"
end
