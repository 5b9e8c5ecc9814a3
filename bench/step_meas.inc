meas tran v_before find v(vout) at=3.99u
meas tran v_min min v(vout) from=4u to=5u
meas tran v_final avg v(vout) from=6.3u to=6.5u
let undershoot_mv = (v_before - v_min) * 1000
let outside = (abs(v(vout) - v_final) gt 0.01) * (time gt 4u) * (time lt 6.5u) * time
let settle_us = (vecmax(outside) - 4u) * 1e6
meas tran t_1ma when i(vdq)=-1m
meas tran t_10ma when i(vdq)=-10m
meas tran q_gate integ i(vgq) from=t_1ma to=t_10ma
let qg_pc = -q_gate * 1e12
* figures only from a run that covers the settling window
meas tran v_end find v(vout) at=7.4u
if v_end gt 0
  echo "undershoot_mv = $&undershoot_mv"
  echo "settle_us = $&settle_us"
end
echo "qg_pc = $&qg_pc"
