.include core_inv.inc

.subckt tm_logic tck tdi rst_n vcore vss tm tm_b

* pins, threshold at mid-rail of 1.2 v
apin [tck tdi rst_n por] [dtck dtdi drst dpor] tm_pin
.model tm_pin adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)

* power-on pulse: the shim sets rtl inputs to 0 with no edge,
* so the logic would keep x while rst_n is already low at t=0
vpor por vss pwl(0 1.2 1n 1.2 1.01n 0)
aporl dpor dporl tm_late
.model tm_late d_buffer(rise_delay=1n fall_delay=1n)

* rst_n seen high until por falls, then its falling edge resets
arst [drst dpor] drst_rtl tm_or
.model tm_or d_or(rise_delay=10p fall_delay=10p)

alog [dtck dtdi drst_rtl] [dtm dtm_b] tm_rtl
.model tm_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/polrail_tm.vvp"] delay=100p

* reset levels until the rtl outputs are known
amtm [dtm ~dporl] dtm_o tm_and
.model tm_and d_and(rise_delay=10p fall_delay=10p)
amtmb [dtm_b dporl] dtm_b_o tm_or

adac [dtm_o dtm_b_o] [gtm_b gtm] tm_dac
.model tm_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=1n t_fall=1n)

* output inverters on vcore, low while vcore is absent
xitm gtm tm vcore vss core_inv
xitmb gtm_b tm_b vcore vss core_inv

.ends tm_logic
