.subckt comp vin vss vbp n1 g
* replica bias, one bias unit
xm11 nb vbp vin vin sg13_hv_pmos w=8u l=2u ng=2
* veff12 sets veff16
xm12 nb nb ns vss sg13_hv_nmos w=1u l=1.4u ng=1
* xm7 at 1/40 of its current and equal l: vgs13 = vgs7
xm13 ns ns vss vss sg13_hv_nmos w=1.8u l=0.6u ng=1

* triode nulling resistor, rc = 1/gm7 + 1/(1.2 wt cc)
xm16 n1 nb nc vss sg13_hv_nmos w=1.25u l=1u ng=1
* miller capacitor, 0.9 pF: wt 8 MHz at tt, 16 MHz at beta = 1
xcc nc g cap_cmim w=24.5u l=24.5u

* gate-node capacitor, 18 pF: p2 = gm7/cg near the zero, and
* cgs of the pass device pulls the gate far less on a load step
xcg g vss cap_cmim w=110u l=110u
.ends comp
