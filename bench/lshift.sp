lshift: level shifter, non-overlap and vcore detector
.include ../spice/lshift.spice
.include ../spice/tgate.spice

* vin ramps in 0.5 us, then holds
vin1 vin1 0 pwl(0 0 0.5u {vdd})
vinl vinl 0 pwl(0 0 0.5u {vdd})
vc1 vc1 0 {vcore}

* tm request: test from 3.8 us to 4.3 us, after the power-on reset has let go
vp1 p1 0 pulse(0 {vcore} 3.8u 1n 1n 0.5u 5u)
vp1b p1b 0 pulse({vcore} 0 3.8u 1n 1n 0.5u 5u)

* core inverters on vcore, 2 kohm to the shifter
xi1n tmi1 p1b 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xi1p tmi1 p1b vc1 vc1 sg13_lv_pmos w=2u l=0.13u ng=1
xi2n tmbi1 p1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xi2p tmbi1 p1 vc1 vc1 sg13_lv_pmos w=2u l=0.13u ng=1
r1 tmi1 tm1 2k
r2 tmbi1 tmb1 2k
x1 vin1 0 vc1 tm1 tmb1 0 vc1 nrm1 nrmb1 tst1 tstb1 sel1 selb1 e12_sel1 e09_sel1 por1 lshift
* loads: tg_div (six), tg_ref, tg_force, tg_sense, tg_fbs
xl1a 0 0 nrm1 nrmb1 vinl 0 tgate
xl1b 0 0 nrm1 nrmb1 vinl 0 tgate
xl1c 0 0 nrm1 nrmb1 vinl 0 tgate
xl1d 0 0 nrm1 nrmb1 vinl 0 tgate
xl1e 0 0 nrm1 nrmb1 vinl 0 tgate
xl1f 0 0 nrm1 nrmb1 vinl 0 tgate
xl1g vref vref nrm1 nrmb1 vinl 0 tgate
xl1h vo vo tst1 tstb1 vinl 0 tgate
xl1i vo vo tst1 tstb1 vinl 0 tgate
xl1j vo vo tst1 tstb1 vinl 0 tgate
vref vref 0 0.6
vo vo 0 1.2

* weakest drive: vcore 1.08 v against vin 3.6 v
vin4 vin4 0 pwl(0 0 0.5u 3.6)
vc4 vc4 0 1.08
vp4 p4 0 pulse(0 1.08 3.8u 1n 1n 0.5u 5u)
vp4b p4b 0 pulse(1.08 0 3.8u 1n 1n 0.5u 5u)
xi3n tmi4 p4b 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xi3p tmi4 p4b vc4 vc4 sg13_lv_pmos w=2u l=0.13u ng=1
xi4n tmbi4 p4 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xi4p tmbi4 p4 vc4 vc4 sg13_lv_pmos w=2u l=0.13u ng=1
r3 tmi4 tm4 2k
r4 tmbi4 tmb4 2k
x4 vin4 0 vc4 tm4 tmb4 0 vc4 nrm4 nrmb4 tst4 tstb4 sel4 selb4 e12_sel4 e09_sel4 por4 lshift
xl4a 0 0 nrm4 nrmb4 vin4 0 tgate
xl4b 0 0 nrm4 nrmb4 vin4 0 tgate
xl4c 0 0 nrm4 nrmb4 vin4 0 tgate
xl4d 0 0 nrm4 nrmb4 vin4 0 tgate
xl4e 0 0 nrm4 nrmb4 vin4 0 tgate
xl4f 0 0 nrm4 nrmb4 vin4 0 tgate
xl4g vref vref nrm4 nrmb4 vin4 0 tgate
xl4h vo vo tst4 tstb4 vin4 0 tgate
xl4i vo vo tst4 tstb4 vin4 0 tgate
xl4j vo vo tst4 tstb4 vin4 0 tgate

* no vcore during the vin ramp: test latch preset, both latches driven both ways
vin2 vin2 0 pwl(0 0 0.5u {vdd})
vq vq 0 {vcore}
x2 vin2 0 0 0 vq 0 vq nrm2 nrmb2 tst2 tstb2 sel2 selb2 e12_sel2 e09_sel2 por2 lshift
x3 vin2 0 0 vq 0 vq 0 nrm3 nrmb3 tst3 tstb3 sel3 selb3 e12_sel3 e09_sel3 por3 lshift
.ic v(x2.x)={vdd} v(x2.y)=0 v(x3.x)=0 v(x3.y)={vdd}

* range channel at the weakest drive: vsel high from 1 us to 2 us
vs5 s5 0 pwl(0 0 1u 0 1.001u 1.08 2u 1.08 2.001u 0)
vs5b s5b 0 pwl(0 1.08 1u 1.08 1.001u 0 2u 0 2.001u 1.08)
xi5n si5 s5b 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xi5p si5 s5b vc4 vc4 sg13_lv_pmos w=2u l=0.13u ng=1
xi6n sbi5 s5 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xi6p sbi5 s5 vc4 vc4 sg13_lv_pmos w=2u l=0.13u ng=1
r5 si5 vsel5 2k
r6 sbi5 vselb5 2k
x5 vin4 0 vc4 0 vc4 vsel5 vselb5 nrm5 nrmb5 tst5 tstb5 sel5 selb5 e12_sel5 e09_sel5 por5 lshift
* loads: two tap switches, the comp block's switch
xl5a vo vo e12_sel5 sel5 vin4 0 tgate ng=4
xl5b vo vo e09_sel5 selb5 vin4 0 tgate ng=4
xl5c vo vo sel5 selb5 vin4 0 tgate ng=1

.tran 50n 4.6u
.meas tran ton trig v(tm1) val='vcore/2' rise=1 td=3.7u targ v(tst1) val='0.9*vdd' rise=1 td=3.7u
.meas tran toff trig v(tm1) val='vcore/2' fall=1 td=4.2u targ v(tst1) val='0.1*vdd' fall=1 td=4.2u
.meas tran nfall when v(nrm1)='0.1*vdd' fall=1 td=3.7u
.meas tran trise when v(tst1)='0.1*vdd' rise=1 td=3.7u
.meas tran tfall when v(tst1)='0.1*vdd' fall=1 td=4.2u
.meas tran nrise when v(nrm1)='0.1*vdd' rise=1 td=4.2u
.meas tran iqn avg i(vin1) from=3.65u to=3.78u
.meas tran iqt avg i(vin1) from=4.15u to=4.28u
.meas tran ton4 trig v(tm4) val=0.54 rise=1 td=3.7u targ v(tst4) val=3.24 rise=1 td=3.7u
.meas tran nfall4 when v(nrm4)=0.36 fall=1 td=3.7u
.meas tran trise4 when v(tst4)=0.36 rise=1 td=3.7u
.meas tran toff4 trig v(tm4) val=0.54 fall=1 td=4.2u targ v(tst4) val=0.36 fall=1 td=4.2u
.meas tran tfall4 when v(tst4)=0.36 fall=1 td=4.2u
.meas tran nrise4 when v(nrm4)=0.36 rise=1 td=4.2u
.meas tran n2 find v(nrm2) at=4.55u
.meas tran t2 find v(tst2) at=4.55u
.meas tran n3 find v(nrm3) at=4.55u
.meas tran t3 find v(tst3) at=4.55u
.meas tran ts_on trig v(s5) val=0.54 rise=1 targ v(sel5) val=3.24 rise=1
.meas tran ts_off trig v(s5) val=0.54 fall=1 targ v(sel5) val=0.36 fall=1
.meas tran s2 find v(sel2) at=4.55u
.meas tran s3 find v(sel3) at=4.55u
.meas tran t_on_ns param='ton*1e9'
.meas tran t_off_ns param='toff*1e9'
.meas tran gap_in_ns param='(trise-nfall)*1e9'
.meas tran gap_out_ns param='(nrise-tfall)*1e9'
.meas tran iq_ua param='-1e6*iqn'
.meas tran iq_test_ua param='-1e6*iqt'
.meas tran t_on_wc_ns param='ton4*1e9'
.meas tran gap_in_wc_ns param='(trise4-nfall4)*1e9'
.meas tran t_off_wc_ns param='toff4*1e9'
.meas tran gap_out_wc_ns param='(nrise4-tfall4)*1e9'
.meas tran normal_no_vcore param='(n2>0.9*vdd)*(t2<0.1*vdd)*(n3>0.9*vdd)*(t3<0.1*vdd)'
.meas tran range_no_vcore param='(s2<0.1*vdd)*(s3<0.1*vdd)'
.meas tran t_sel_on_ns param='ts_on*1e9'
.meas tran t_sel_off_ns param='ts_off*1e9'

.control
set num_threads=1
.endc
.end
