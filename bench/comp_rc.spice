.subckt comp vin vss vbp n1 g sel sel_b b6
* plain bias leg, one bias unit: keeps the quiescent current of the
* tracking block's replica, half from vbp and half from b6 as there,
* and nb drives nothing here
xm11 nb vbp vin vin sg13_hv_pmos w=4u l=2u ng=1
xm11b nb b6 vin vin sg13_hv_pmos w=4u l=2u ng=1
xm12 nb nb vss vss sg13_hv_nmos w=1.8u l=0.6u ng=1

* fixed nulling resistor, rppd, sized at tt for the tracking block's wz/wt
* four 1 um segments, 21.2 kohm at tt, which the ac bench reads as 19.6 kohm
xrc1 n1 rc1 vss rppd w=1u l=20.4u b=0
xrc2 rc1 rc2 vss rppd w=1u l=20.4u b=0
xrc3 rc2 rc3 vss rppd w=1u l=20.4u b=0
xrc4 rc3 nc vss rppd w=1u l=20.4u b=0

* 0.90 V range: 3 rc in parallel through a transmission gate, so rc falls to 3/4
xms n1 sel nr vss sg13_hv_nmos w=2.5u l=0.6u ng=1
xmsp n1 sel_b nr vin sg13_hv_pmos w=2u l=0.5u ng=1
xrz1 nr rz1 vss rppd w=1u l=20.4u b=0
xrz2 rz1 rz2 vss rppd w=1u l=20.4u b=0
xrz3 rz2 rz3 vss rppd w=1u l=20.4u b=0
xrz4 rz3 rz4 vss rppd w=1u l=20.4u b=0
xrz5 rz4 rz5 vss rppd w=1u l=20.4u b=0
xrz6 rz5 rz6 vss rppd w=1u l=20.4u b=0
xrz7 rz6 rz7 vss rppd w=1u l=20.4u b=0
xrz8 rz7 rz8 vss rppd w=1u l=20.4u b=0
xrz9 rz8 rz9 vss rppd w=1u l=20.4u b=0
xrz10 rz9 rz10 vss rppd w=1u l=20.4u b=0
xrz11 rz10 rz11 vss rppd w=1u l=20.4u b=0
xrz12 rz11 nc vss rppd w=1u l=20.4u b=0

* miller capacitor, the tracking block's 0.73 pF: the worst corner already
* holds over 100 deg, so none is added for the slow corner
xcc nc g cap_cmim w=22u l=22u

* gate-node capacitor, 4 pF, as in the tracking block
xcg g vss cap_cmim w=52u l=52u
.ends comp
