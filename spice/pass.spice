.subckt pass vin g vout vss
* follower, body at substrate
* w/l 13300: 1 to 10 mA moves vgs by 0.12 V at ss_hot, near the n ut ln 10 floor (R1)
* l 0.6u: the gate sees vin against a grounded vout at power-up
xm1 vin g vout vss sg13_hv_nmos w=8000u l=0.6u ng=800
.ends pass
