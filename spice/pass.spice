.subckt pass vin g vout vss
* follower, body at substrate
* w/l 13300 keeps 1 to 10 mA within about 0.1 V of vgs at ss_hot (R1)
* l 0.6u: the gate sees vin against a grounded vout at power-up
xm1 vin g vout vss sg13_hv_nmos w=8000u l=0.6u ng=800
.ends pass
