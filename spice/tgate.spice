.subckt tgate a b en en_b vin vss ng=4
* 2.5 um a finger, 163 ohm at 0 v for four (ss -40 c): six of those make tg_div
xmn a en b vss sg13_hv_nmos w={2.5u*ng} l=0.6u ng={ng}
* body at vin: off below 1.3 v, kept small
xmp a en_b b vin sg13_hv_pmos w=2u l=0.5u ng=1
.ends tgate
