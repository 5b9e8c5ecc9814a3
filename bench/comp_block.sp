comp block: triode nulling resistance from the n1 source impedance
.include ../spice/bias.spice

vin vin 0 {vdd}
xbias vin 0 vbp softstart bias
xdut vin 0 vbp n1 g comp

* n1 near its operating level, g held at a quiet dc
vn1 n1 0 dc 0.8 ac 1
vg g 0 dc 2.0

.control
set num_threads=1
save v(n1) i(vn1) v(vbp) v(xdut.nb) v(xdut.ns)
op
print v(vbp) v(xdut.nb) v(xdut.ns)
* the real part drops cc (about 1.1 kohm at 200 mhz) and leaves rc, read a little low through the n1 drain capacitance
ac lin 1 200meg 200meg
.include comp_block_meas.inc
.endc
.end
