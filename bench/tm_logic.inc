.include core_inv.inc

* start = 1: the flops come up holding a full key, tm set; start = 0: all clear
.subckt tm_logic tck tdi rst_n por_n vcore vss tm tm_b params: start=1

* pins and vcore, threshold at mid-rail of 1.2 v
vstart start vss {start*1.2}
apin [tck tdi rst_n por_n vcore start] [dtck dtdi drst dpor dvcore dstart] tm_pin
.model tm_pin adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)

alog [dtck dtdi drst dpor dvcore dstart] [dtm dtm_b] tm_rtl
.model tm_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tm_harness.vvp"] delay=100p

adac [dtm dtm_b] [gtm_b gtm] tm_dac
.model tm_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=1n t_fall=1n)

* output inverters on vcore, low while vcore is absent
xitm gtm tm vcore vss core_inv
xitmb gtm_b tm_b vcore vss core_inv

.ends tm_logic
