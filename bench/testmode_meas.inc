* normal-mode output read from 5.5 to 6 us, once it has held still over the 0.5 us before
meas tran v_hi max v(vout) from=5u to=5.5u
meas tran v_lo min v(vout) from=5u to=5.5u
let drift_mv = (v_hi - v_lo) * 1000
meas tran v_normal avg v(vout) from=5.5u to=6u
meas tran v_sense avg v(sense) from=11.5u to=12u
meas tran v_force avg v(force) from=11.5u to=12u
meas tran tm_in find v(tm) at=12u
meas tran vout_min min v(vout) from=6u to=16u
meas tran vout_max max v(vout) from=6u to=16u
let offset_mv = (v_sense - v_force) * 1000
* the output's error is the offset over beta: 2 in the 1.20 V range, 1.5 in the 0.90 V range
let error_mv = (v_normal - vnom) * 1000
let pred_err_mv = abs(vnom / 0.6 * offset_mv - error_mv)
let unsettled = (abs(v(sense) - v_sense) gt 0.2m) * (time gt 6u) * (time lt 12u) * time
let t_read_us = (vecmax(unsettled) - 6u) * 1e6

* figures only from a settled normal read and a read taken in test mode,
* in a run that covers the reset
meas tran v_end find v(vout) at=15.9u
echo "drift_mv = $&drift_mv"
let read_in_test = (tm_in gt 0.5) * (v_end gt 0) * (drift_mv lt 0.5)
if read_in_test
  echo "pred_err_mv = $&pred_err_mv"
  echo "t_read_us = $&t_read_us"
end
