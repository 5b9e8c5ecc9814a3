* the step starts at 8.5 us, the release at 11 us; the output and the
* pull-up bias must be still over the 0.5 us before the step
meas tran v_before find v(vout) at=8.49u
meas tran v_hi max v(vout) from=7.99u to=8.49u
meas tran v_lo min v(vout) from=7.99u to=8.49u
meas tran b_hi max pullup from=7.99u to=8.49u
meas tran b_lo min pullup from=7.99u to=8.49u
let drift_mv = max(v_hi - v_lo, b_hi - b_lo) * 1000

* droop, recovery and release
meas tran v_min min v(vout) from=8.5u to=9.5u
meas tran v_final avg v(vout) from=10.8u to=11u
meas tran v_max max v(vout) from=11u to=12u
let undershoot_mv = (v_before - v_min) * 1000
let overshoot_mv = (v_max - v_final) * 1000
let outside = (abs(v(vout) - v_final) gt 0.01) * (time gt 8.5u) * (time lt 11u) * time
let settle_us = (vecmax(outside) - 8.5u) * 1e6

* gate charge of the pass device alone
meas tran t_1ma when i(vdq)=-1m
meas tran t_10ma when i(vdq)=-10m
meas tran q_gate integ i(vgq) from=t_1ma to=t_10ma
let qg_pc = -q_gate * 1e12

* figures only from a run that reaches the end of the release, from a settled start
meas tran v_end find v(vout) at=11.9u
echo "drift_mv = $&drift_mv"
if (v_end gt 0) and (drift_mv lt 0.5)
  echo "undershoot_mv = $&undershoot_mv"
  echo "settle_us = $&settle_us"
  echo "overshoot_mv = $&overshoot_mv"
end
echo "qg_pc = $&qg_pc"
