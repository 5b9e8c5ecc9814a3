.subckt ea vin vss vbp inp inn n1 g vout rst b6
* input pair, one well tied to the tail
* gm/id about 15 at 10 uA, so gm1 tracks the bias core's 1/rb
xm1 n1a inn tail tail sg13_hv_pmos w=80u l=1u ng=8
xm2 n1 inp tail tail sg13_hv_pmos w=80u l=1u ng=8

* tail, 4 bias units: 3 here and one in xm6t
xm5 tail vbp vin vin sg13_hv_pmos w=24u l=2u ng=6

* mirror load, veff about 0.15 V, 24 um2 each for offset
xm3 n1a n1a vss vss sg13_hv_nmos w=12u l=2u ng=2
xm4 n1 n1a vss vss sg13_hv_nmos w=12u l=2u ng=2
* row-end dummies, off: each shares its inner stripe with an xm3 drain
xm3d n1a vss vss vss sg13_hv_nmos w=12u l=2u ng=2

* second stage pull-up, 48 bias units
* short: twice the gm of l = 2 um for a quarter of the gate, so b6 carries
* about 90% of a droop (cf against the pmos gates) and the gate rises within
* the edge
xm6 g b6 vin vin sg13_hv_pmos w=384u l=0.5u ng=48
* no systematic offset: 20 x the w/l of xm4 at 20 x its current
* short, so n1 stays light and the rc c1 pole sits far above wt in test mode
xm7 g n1 vss vss sg13_hv_nmos w=72u l=0.6u ng=12

* push-pull on a load step: a droop on vout lowers b6 and a together,
* so xm6 pulls harder and xm7b lets go while the first stage still slews
* 5.5 pF against about 0.6 pF of pmos gate: 14.7 pF gained 3 mV of droop
* and took a third of wt out of the loop through the b6 path
xcf vout b6 cap_cmim w=60.5u l=60.5u

* b6 held by its own diode on vin, not by vbp through a resistor: cf
* carries cf dvin/dt, which dragged vbp and the tail with it
* one bias unit into two stacked long nmos diodes: nb6 biases the sink,
* ncg the cascode
xm6u ncg vbp vin vin sg13_hv_pmos w=8u l=2u ng=1
xm6c ncg ncg nb6 vss sg13_hv_nmos w=4u l=4u ng=1
xm6d nb6 nb6 vss vss sg13_hv_nmos w=4u l=4u ng=1
* 4 x xm6d, 20 uA; long, so its drain keeps the ratio
xm6s nq nb6 vss vss sg13_hv_nmos w=16u l=4u ng=4
* b6 sink through a cascode, with ck from vin on its source: a falling vin
* draws ck dvin/dt out of nq, which xcas takes from b6, so b6 follows vin
* against cf instead of slewing on 20 uA; a rising vin lets go of the sink.
* ck equals cf; wide and short, so nq stays stiff (ck/gm about 10 ns)
xcas b6 ncg nq vss sg13_hv_nmos w=200u l=0.6u ng=20
xck vin nq cap_cmim w=60.5u l=60.5u
* nq clamp, off at rest (gate at nb6, 0.3 V under nq): on a vin ramp up ck
* lifted nq by volts, xcas stayed off for 0.5 us after it and vout
* peaked at 0.991 V in the 0.90 V range
xcl vss nb6 nq nq sg13_hv_pmos w=10u l=0.5u ng=2
* xm6 over 12, fingers alike
xm6r b6 b6 vin vin sg13_hv_pmos w=32u l=0.5u ng=4
* the fourth tail unit, on b6: while vin ramps up before the bias core
* runs, cf's charging current through xm6r starts the first stage with
* the pull-up, so the soft start holds the gate
xm6t tail b6 vin vin sg13_hv_pmos w=8u l=0.5u ng=1
* 8 x xm7d, 40 uA: the other 40 uA of xm6
xm7b g a vss vss sg13_hv_nmos w=14.4u l=0.6u ng=2
* one bias unit into a copy of xm13
xm7u na vbp vin vin sg13_hv_pmos w=8u l=2u ng=2
xm7d na na vss vss sg13_hv_nmos w=1.8u l=0.6u ng=1
* 2 pF against 0.1 pF of gate, ra ca about 0.2 us
xra1 na ra1 vss rppd w=0.5u l=48u b=0
xra2 ra1 ra2 vss rppd w=0.5u l=48u b=0
xra3 ra2 ra3 vss rppd w=0.5u l=48u b=0
xra4 ra3 a vss rppd w=0.5u l=48u b=0
xca vout a cap_cmim w=36.5u l=36.5u

* soft start: a second (+) device takes the pair while vsoft is below inp
* quarter width, so it needs about 50 mV of lead to take over
xm2s n1 vsoft tail tail sg13_hv_pmos w=20u l=1u ng=2
* vsoft charges only while xm7 conducts, so the target never runs
* ahead of what the loop can deliver and n1 never sits in dropout
* about 1.4 uA at 200 uA in xm7, a quarter of it into 0.7 pF: 0.5 V/us
xss1 nss n1 vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xss2 nss nss vin vin sg13_hv_pmos w=4u l=1u ng=1
xss3 vsoft nss vin vin sg13_hv_pmos w=1u l=1u ng=1
xcss vsoft vss cap_cmim w=21.6u l=21.6u
* held at 0 until the bias core runs; gate sees vin
xss4 vsoft rst vss vss sg13_hv_nmos w=1u l=0.6u ng=1
.ends ea
