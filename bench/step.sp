polrail step: 1 to 10 to 1 mA load step with 10 ns edges
.include ../spice/polrail.spice
.include core_inv.inc

vin vin 0 pwl(0 0 1u {vdd})
vcore vcore 0 pwl(0 0 1u 0 1.5u {vcore})
vrefs vrefs 0 0.6
rref vrefs vref 10k
vforce vforces 0 1.2
rforce vforces force 1k
csense sense 0 5p

xitm vcore tm vcore 0 core_inv
xitmb 0 tm_b vcore 0 core_inv

xdut vin 0 vcore vout vref force sense tm tm_b polrail
il vout 0 pwl(0 0 1.5u 0 2u 1m 6u 1m 6.01u 10m 9u 10m 9.01u 1m)

* pass device alone: gate charge from 1 to 10 mA at vout = 1.2 V
vdq dq 0 {vdd}
vgq gq 0 pwl(0 1.6 10u 2.6)
vsq sq 0 1.2
xq dq gq sq 0 pass

.control
set num_threads=1
save v(vout) i(vdq) i(vgq)
tran 1n 10u
meas tran v_before find v(vout) at=5.99u
meas tran v_min min v(vout) from=6u to=7u
meas tran v_final avg v(vout) from=8.8u to=9u
let undershoot_mv = (v_before - v_min) * 1000
let outside = (abs(v(vout) - v_final) gt 0.01) * (time gt 6u) * (time lt 9u) * time
let settle_us = (vecmax(outside) - 6u) * 1e6
meas tran t_1ma when i(vdq)=-1m
meas tran t_10ma when i(vdq)=-10m
meas tran q_gate integ i(vgq) from=t_1ma to=t_10ma
let qg_pc = -q_gate * 1e12
echo "undershoot_mv = $&undershoot_mv"
echo "settle_us = $&settle_us"
echo "qg_pc = $&qg_pc"
.endc
.end
