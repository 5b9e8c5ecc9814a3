comp block: triode nulling resistance from the n1 source impedance in both ranges
.include ../spice/bias.spice

vin vin 0 {vdd}
vg g 0 dc 2.0

* 1.20 V range: sel low
xbias vin 0 vbp softstart bias
xdut vin 0 vbp n1 g 0 vin b6 comp

* b6 as the ea makes it, one unit: a bias unit into an nmos diode, its copy
* sinking from an l = 0.5 um pmos diode on vin (xm6r's unit), since xm11b
* is a copy of that diode and not of vbp
xb6u nb6 vbp vin vin sg13_hv_pmos w=8u l=2u ng=1
xb6d nb6 nb6 0 0 sg13_hv_nmos w=4u l=4u ng=1
xb6s b6 nb6 0 0 sg13_hv_nmos w=4u l=4u ng=1
xb6r b6 b6 vin vin sg13_hv_pmos w=8u l=0.5u ng=1

* n1 held where the loop holds it: a diode copy of xm7 at xm7's 200 ua
* (40 bias units), so n1 tracks the replica's vgs13 over the corners
xsrc n1d vbp vin vin sg13_hv_pmos w=320u l=2u ng=40
xm7c n1d n1d 0 0 sg13_hv_nmos w=72u l=0.6u ng=12
* all of the probe current enters the comp block's n1 port
vn1 n1 n1d dc 0 ac 1

* 0.90 V range: sel high, on a bias and n1 source of its own so the two probes share
* only ideal sources
xbias_sel vin 0 vbp_sel softstart_sel bias
xsel vin 0 vbp_sel n1_sel g vin 0 b6_sel comp
xb6u_sel nb6_sel vbp_sel vin vin sg13_hv_pmos w=8u l=2u ng=1
xb6d_sel nb6_sel nb6_sel 0 0 sg13_hv_nmos w=4u l=4u ng=1
xb6s_sel b6_sel nb6_sel 0 0 sg13_hv_nmos w=4u l=4u ng=1
xb6r_sel b6_sel b6_sel vin vin sg13_hv_pmos w=8u l=0.5u ng=1
xsrc_sel n1d_sel vbp_sel vin vin sg13_hv_pmos w=320u l=2u ng=40
xm7c_sel n1d_sel n1d_sel 0 0 sg13_hv_nmos w=72u l=0.6u ng=12
vn1_sel n1_sel n1d_sel dc 0 ac 1

.control
set num_threads=1
save v(n1) i(vn1) v(vbp) v(b6) v(xdut.nb) v(xdut.ns) v(xdut.gz) v(n1_sel) i(vn1_sel) v(xsel.nb) v(xsel.gz)
op
print v(n1) v(vbp) v(b6) v(xdut.nb) v(xdut.ns) v(xdut.gz) v(n1_sel) v(xsel.nb) v(xsel.gz)
* the real part drops cc (about 1.1 kohm at 200 mhz) and leaves rc, read a little low through the n1 drain capacitance
ac lin 1 200meg 200meg
.include comp_block_meas.inc
.endc
.end
