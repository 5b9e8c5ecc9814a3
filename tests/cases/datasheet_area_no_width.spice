.subckt area_garbled a b
xm1 a b a a sg13_hv_pmos l=1u ng=2
.ends
