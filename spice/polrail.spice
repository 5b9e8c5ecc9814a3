.subckt polrail vin vss vcore vout vref force sense tm tm_b vsel vsel_b por_n
xbias vin vss vbp rst bias
xea vin vss vbp inp fb n1 g vout rst b6 ea
xcomp vin vss vbp n1 g sel sel_b b6 comp
xpass vin g vout vss pass
xdiv vout t12 t09 bot vss divider

* tap select: the switches carry no string current, so their ron adds no
* dc error, and about 300 Ohm into the 0.2 pF input puts no pole near wt (R25).
* Four fingers, so fb stays one node with the tap on entering test mode: with
* one finger fb ran ahead of inp through rfbs and vout dipped 27 mV at ss_hot
xtgs12 t12 fb en12 sel vin vss tgate ng=4
xtgs09 t09 fb en09 sel_b vin vss tgate ng=4


* output capacitor, 16 x 3.12 pF
xcout00 vout vss cap_cmim w=45.6u l=45.6u
xcout01 vout vss cap_cmim w=45.6u l=45.6u
xcout02 vout vss cap_cmim w=45.6u l=45.6u
xcout03 vout vss cap_cmim w=45.6u l=45.6u
xcout04 vout vss cap_cmim w=45.6u l=45.6u
xcout05 vout vss cap_cmim w=45.6u l=45.6u
xcout06 vout vss cap_cmim w=45.6u l=45.6u
xcout07 vout vss cap_cmim w=45.6u l=45.6u
xcout08 vout vss cap_cmim w=45.6u l=45.6u
xcout09 vout vss cap_cmim w=45.6u l=45.6u
xcout10 vout vss cap_cmim w=45.6u l=45.6u
xcout11 vout vss cap_cmim w=45.6u l=45.6u
xcout12 vout vss cap_cmim w=45.6u l=45.6u
xcout13 vout vss cap_cmim w=45.6u l=45.6u
xcout14 vout vss cap_cmim w=45.6u l=45.6u
xcout15 vout vss cap_cmim w=45.6u l=45.6u

* normal-mode switches
* one finger where the path has tens of kOhm in series: less charge injected
* six in parallel keep tg_div under r2/1000
xtgdiv1 bot vss nrm nrm_b vin vss tgate
xtgdiv2 bot vss nrm nrm_b vin vss tgate
xtgdiv3 bot vss nrm nrm_b vin vss tgate
xtgdiv4 bot vss nrm nrm_b vin vss tgate
xtgdiv5 bot vss nrm nrm_b vin vss tgate
xtgdiv6 bot vss nrm nrm_b vin vss tgate
xtgref vref refs nrm nrm_b vin vss tgate ng=1

* reference filter: with the 10 kOhm source its time constant equals the
* divider's (r1 || r2)(c1 + c2), so inp and fb fall together on leaving test mode
* (about 45 ns, slow enough that the common-mode fall does not dip vout)
xrref1 refs rref1 vss rppd w=2u l=75u b=0
xrref2 rref1 inp vss rppd w=2u l=75u b=0
xcref inp vss cap_cmim w=32.8u l=32.8u

* test-mode switches
* force enters ahead of the reference filter, and fb follows vout through
* 32 kOhm: with a 1 kOhm tester source both inputs rise in about 18 ns
xtgfbs vout fbs tst tst_b vin vss tgate ng=1
xrfbs1 fbs rfbs1 vss rppd w=2u l=61.7u b=0
xrfbs2 rfbs1 rfbs2 vss rppd w=2u l=61.7u b=0
xrfbs3 rfbs2 rfbs3 vss rppd w=2u l=61.7u b=0
xrfbs4 rfbs3 fb vss rppd w=2u l=61.7u b=0
xtgforce force refs tst tst_b vin vss tgate ng=1
* the sense pad's load charges slowly, through 40 kOhm, and not from cout
xtgsense vout sens tst tst_b vin vss tgate ng=1
xrsense1 sens rsense1 vss rppd w=2u l=76u b=0
xrsense2 rsense1 rsense2 vss rppd w=2u l=76u b=0
xrsense3 rsense2 rsense3 vss rppd w=2u l=76u b=0
xrsense4 rsense3 sense vss rppd w=2u l=76u b=0

xls vin vss vcore tm tm_b vsel vsel_b nrm nrm_b tst tst_b sel sel_b en12 en09 por_n lshift

* wire-load estimates between blocks; bias, ea and comp bring their own, extracted
cwg g vss 60f
cwout vout vss 150f
cwfb fb vss 10f
cwinp inp vss 10f
.ends polrail
