.subckt area_parameters a b ng=4
* 2.5 um a finger: 10 x 1.8 = 18 um2 at ng 4, 4.5 at ng 1
xmn a b a a sg13_hv_nmos w={2.5u*ng} l=0.6u ng={ng}
.ends area_parameters
