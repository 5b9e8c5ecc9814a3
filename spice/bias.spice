.subckt bias vin vss vbp ns
* core
* reference, input-pair density: 40u/1u at 5 ua as 80u/1u at 10 ua
xm1 vg vg vin vin sg13_hv_pmos w=40u l=1u ng=4
* 4:1 against xm1, gm of xm1 ~ 1.24/rb; well at vs, no body effect
xm2a vgn vg vs vs sg13_hv_pmos w=40u l=1u ng=4
xm2b vgn vg vs vs sg13_hv_pmos w=40u l=1u ng=4
xm2c vgn vg vs vs sg13_hv_pmos w=40u l=1u ng=4
xm2d vgn vg vs vs sg13_hv_pmos w=40u l=1u ng=4
* 16.7 kohm, 5 ua unit at tt; 2u wide for matching
* twelve segments as drawn, their heads counted
xrb1 vin rb1 vss rppd w=2u l=10.48u b=0
xrb2 rb1 rb2 vss rppd w=2u l=10.48u b=0
xrb3 rb2 rb3 vss rppd w=2u l=10.48u b=0
xrb4 rb3 rb4 vss rppd w=2u l=10.48u b=0
xrb5 rb4 rb5 vss rppd w=2u l=10.48u b=0
xrb6 rb5 rb6 vss rppd w=2u l=10.48u b=0
xrb7 rb6 rb7 vss rppd w=2u l=10.48u b=0
xrb8 rb7 rb8 vss rppd w=2u l=10.48u b=0
xrb9 rb8 rb9 vss rppd w=2u l=10.48u b=0
xrb10 rb9 rb10 vss rppd w=2u l=10.48u b=0
xrb11 rb10 rb11 vss rppd w=2u l=10.48u b=0
xrb12 rb11 vs vss rppd w=2u l=10.48u b=0
* 1:1 mirror, long for matching and low clm
xm3 vg vgn vss vss sg13_hv_nmos w=4u l=4u ng=1
xm4 vgn vgn vss vss sg13_hv_nmos w=4u l=4u ng=1
* output
* copy of xm4, sinks the unit current
xm5 vbp vgn vss vss sg13_hv_nmos w=4u l=4u ng=1
* unit diode, sets vbp
xm6 vbp vbp vin vin sg13_hv_pmos w=8u l=2u ng=2
* start-up
* weak pull-up, gate on vgn: kicks from one threshold of vin at ss -40 c
* l = 40u keeps its running current under 0.6 ua at 3.6 v
xm7 ns vgn vin vin sg13_hv_pmos w=0.5u l=40u ng=1
* copy of xm4, holds ns low when running; ns is the soft-start reset
xm8 ns vgn vss vss sg13_hv_nmos w=4u l=4u ng=1
* kick from vg into vgn; gate sees vin, l >= 0.6u
xm9 vg ns vgn vss sg13_hv_nmos w=1u l=1u ng=1
.ends
