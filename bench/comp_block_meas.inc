let zn1 = v(n1)/(-i(vn1))
let rc_kohm = real(zn1)/1e3
echo "rc_kohm = $&rc_kohm"

* 0.90 V range, and its ratio to the 1.20 V range
let zn1_sel = v(n1_sel)/(-i(vn1_sel))
let rc_sel_kohm = real(zn1_sel)/1e3
echo "rc_sel_kohm = $&rc_sel_kohm"
let rc_ratio = rc_sel_kohm/rc_kohm
echo "rc_ratio = $&rc_ratio"
