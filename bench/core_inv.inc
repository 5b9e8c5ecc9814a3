.subckt core_inv a y vcore vss
* core-logic inverter on the vcore node, about 2 kOhm out
xmp yi a vcore vcore sg13_lv_pmos w=2u l=0.13u ng=1
xmn yi a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
rout yi y 2k
.ends core_inv
