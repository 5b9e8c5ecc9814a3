.subckt lshift vin vss vcore tm tm_b vsel vsel_b nrm nrm_b tst tst_b sel sel_b en12 en09 por_n
* vcore detector, d high while vcore is absent
* long l, gate on vcore: iq under 1 ua
xmd1 d vcore vin vin sg13_hv_pmos w=0.3u l=20u ng=1
* trips at 0.6-0.87 v against xmd1
xmd2 d vcore vss vss sg13_hv_nmos w=1u l=2u ng=1
* 96 ff: d follows a vin ramp
xcd vin d cap_cmim w=8u l=8u
* plain inverters, ok and bad
xmd3 ok d vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xmd4 ok d vin vin sg13_hv_pmos w=2u l=0.5u ng=1
xmd5 bad ok vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xmd6 bad ok vin vin sg13_hv_pmos w=2u l=0.5u ng=1

* level shifter, y high in test mode
* wide and short: flips with 0.8 v on tm at ss, -40 c, 3.6 v
xmn1 x tm vss vss sg13_hv_nmos w=4u l=0.45u ng=2
xmn2 y tm_b vss vss sg13_hv_nmos w=4u l=0.45u ng=2
* narrow and long, weak against xmn1, xmn2
xmp1 x y vin vin sg13_hv_pmos w=0.5u l=2u ng=1
xmp2 y x vin vin sg13_hv_pmos w=0.5u l=2u ng=1
* full-swing gate, beats xmp2 while vcore is absent
xmr y bad vss vss sg13_hv_nmos w=1u l=0.6u ng=1

* test request only with y high and x low
xmq1 xb x vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xmq2 xb x vin vin sg13_hv_pmos w=2u l=0.5u ng=1
* rb = nand(y, xb, ok): both tm pins high, or both low, read normal
* three in series, 3x width
xmr1 rb y r1 vss sg13_hv_nmos w=3u l=0.6u ng=1
xmr2 r1 xb r2 vss sg13_hv_nmos w=3u l=0.6u ng=1
xmr3 r2 ok vss vss sg13_hv_nmos w=3u l=0.6u ng=1
xmr4 rb y vin vin sg13_hv_pmos w=2u l=0.5u ng=1
xmr5 rb xb vin vin sg13_hv_pmos w=2u l=0.5u ng=1
xmr6 rb ok vin vin sg13_hv_pmos w=2u l=0.5u ng=1
xmr7 r rb vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xmr8 r rb vin vin sg13_hv_pmos w=2u l=0.5u ng=1

* non-overlap: tst_b = nand(r, dn), dn = late not nrm
* two in series, 2x width
xmt1 tst_b r t1 vss sg13_hv_nmos w=2u l=0.6u ng=1
xmt2 t1 dn vss vss sg13_hv_nmos w=2u l=0.6u ng=1
xmt3 tst_b r vin vin sg13_hv_pmos w=2u l=0.5u ng=1
xmt4 tst_b dn vin vin sg13_hv_pmos w=2u l=0.5u ng=1
* nrm_b = nand(rb, dt), dt = late not tst
xmn3 nrm_b rb n1 vss sg13_hv_nmos w=2u l=0.6u ng=1
xmn4 n1 dt vss vss sg13_hv_nmos w=2u l=0.6u ng=1
xmn5 nrm_b rb vin vin sg13_hv_pmos w=2u l=0.5u ng=1
xmn6 nrm_b dt vin vin sg13_hv_pmos w=2u l=0.5u ng=1

* three switch gates, about 55 ff: 1 ns edges
xmo1 tst tst_b vss vss sg13_hv_nmos w=2u l=0.6u ng=2
xmo2 tst tst_b vin vin sg13_hv_pmos w=4u l=0.5u ng=2
* seven switch gates, about 125 ff: 1 ns edges
xmo3 nrm nrm_b vss vss sg13_hv_nmos w=4u l=0.6u ng=2
xmo4 nrm nrm_b vin vin sg13_hv_pmos w=8u l=0.5u ng=4

* gap delays: long l into 38 ff, about 3 ns, short enough that fb barely drifts meanwhile
xmt5 dt tst vss vss sg13_hv_nmos w=0.5u l=3u ng=1
xmt6 dt tst vin vin sg13_hv_pmos w=1u l=3u ng=1
xct dt vss cap_cmim w=5u l=5u
xmn7 dn nrm vss vss sg13_hv_nmos w=0.5u l=3u ng=1
xmn8 dn nrm vin vin sg13_hv_pmos w=1u l=3u ng=1
xcn dn vss cap_cmim w=5u l=5u

* power-on reset of the core logic, low until ok has held for the delay
* dl falls slowly once ok is high, through a vcore-gated long device
xpr1 dl ok vin vin sg13_hv_pmos w=1u l=0.5u ng=1
xpr2 dl ok pr1 vss sg13_hv_nmos w=1u l=0.6u ng=1
xpr3 pr1 vcore vss vss sg13_hv_nmos w=0.3u l=20u ng=1
* dl follows a vin ramp
xcpr vin dl cap_cmim w=5u l=5u
* weak pull-up: dl crosses slowly, so the crowbar current stays near 1 ua
xpr4 rel dl vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xpr5 rel dl vin vin sg13_hv_pmos w=0.3u l=10u ng=1

* vcore domain: pb sits at vcore until rel is high, so por_n is low
* whenever vin is absent
xpr6 pb rel vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xpr7 pb rel vcore vcore sg13_hv_pmos w=2u l=0.5u ng=1
* pb follows a vcore ramp while xpr7 is still below threshold
xcpb vcore pb cap_cmim w=5u l=5u
xpr8 por_n pb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpr9 por_n pb vcore vcore sg13_lv_pmos w=2u l=0.13u ng=1
* range channel, sy high in the 0.90 V range: the test channel's latch
xms1 sx vsel vss vss sg13_hv_nmos w=4u l=0.45u ng=2
xms2 sy vsel_b vss vss sg13_hv_nmos w=4u l=0.45u ng=2
xmsp1 sx sy vin vin sg13_hv_pmos w=0.5u l=2u ng=1
xmsp2 sy sx vin vin sg13_hv_pmos w=0.5u l=2u ng=1
* held at the 1.20 V range while vcore is absent, as xmr holds the test channel
xmsr sy bad vss vss sg13_hv_nmos w=1u l=0.6u ng=1
* the comp block's switch
xms3 sel_b sy vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xms4 sel_b sy vin vin sg13_hv_pmos w=2u l=0.5u ng=1
xms5 sel sel_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xms6 sel sel_b vin vin sg13_hv_pmos w=2u l=0.5u ng=1

* tap switch gates: each rises in a few ns and falls in about 0.4 us, so the
* new tap is on before the old one lets go and fb is always held by one
* switch fully on, with no pole in the loop (R25). The target jumps half way
* and glides the rest: a full step down at 1 mA left vout 27 mV under
* 0.90 V at ss_cold, since the follower cannot sink and the gate fell too far
xme1 en12 sy vss vss sg13_hv_nmos w=0.3u l=20u ng=1
xme2 en12 sy vin vin sg13_hv_pmos w=2u l=0.5u ng=1
xce12 en12 vss cap_cmim w=16u l=16u
xme3 en09 sx vss vss sg13_hv_nmos w=0.3u l=20u ng=1
xme4 en09 sx vin vin sg13_hv_pmos w=2u l=0.5u ng=1
xce09 en09 vss cap_cmim w=16u l=16u
.ends lshift
