* the step of the step bench, 1 to 10 to 1 mA with 10 ns edges, on the top cell alone,
* then 1 to 10 mA with a 1 ns edge
.include ../spice/polrail.spice
.include ../bench/core_inv.inc

vin vin 0 pwl(0 0 1u {vdd})
vcore vcore 0 pwl(0 0 1u 0 1.5u {vcore})
vrefs vrefs 0 0.6
rref vrefs vref 10k
vforce vforces 0 {1.2 - 0.3*vsel}
rforce vforces force 1k
csense sense 0 5p

xitm vcore tm vcore 0 core_inv
xitmb 0 tm_b vcore 0 core_inv

* range select as the step bench drives it, vsel from model/model.tcl
esel rs_in 0 vcore 0 {1 - vsel}
eselb rs_inb 0 vcore 0 {vsel}
xisel rs_in vs vcore 0 core_inv
xiselb rs_inb vs_b vcore 0 core_inv

xdut vin 0 vcore vout vref force sense tm tm_b vs vs_b por_n polrail
il vout 0 pwl(0 0 1.5u 0 2u 1m 8.5u 1m 8.51u 10m 11u 10m 11.01u 1m 12.5u 1m 12.501u 10m)

* pass device alone: gate charge from 1 to 10 mA at vout = 1.2 V
vdq dq 0 {vdd}
vgq gq 0 pwl(0 1.6 12u 2.6)
vsq sq 0 1.2
xq dq gq sq 0 pass

.control
set num_threads=1
option numdgt=10
save v(vout) v(xdut.b6) i(vdq) i(vgq) v(xdut.g) v(xdut.n1) v(xdut.vbp)
tran 1n 12.9u
let pullup = v(xdut.b6)
.include ../bench/step_meas.inc
.include model_fast_meas.inc

* levels at 1 mA for the open-loop characterisation
meas tran op_vout find v(vout) at=8.49u
meas tran op_g find v(xdut.g) at=8.49u
meas tran op_n1 find v(xdut.n1) at=8.49u
meas tran op_vbp find v(xdut.vbp) at=8.49u
echo "op vout $&op_vout"
echo "op g $&op_g"
echo "op n1 $&op_n1"
echo "op vbp $&op_vbp"
.endc
