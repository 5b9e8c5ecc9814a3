.subckt area_known a b
* 10 um by 1 um nmos: 10 x 2.2 = 22 um2
xm1 a b a a sg13_hv_nmos w=10u l=1u ng=2
* rppd 2 by 10: 2.8 x 11.6 = 32.48 um2
xr1 a b a rppd w=2u l=10u b=0
* mim 10 by 10: 11.2 x 11.2 = 125.44 um2
xc1 a b cap_cmim w=10u l=10u
.ends area_known
