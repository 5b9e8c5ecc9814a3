let zn1 = v(n1)/(-i(vn1))
let rc_kohm = real(zn1)/1e3
echo "rc_kohm = $&rc_kohm"
