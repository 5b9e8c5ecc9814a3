polrail test-mode logic, co-simulation smoke test
.include $ROOT/bench/tm_logic.inc

vcc vcore 0 {vcore}

* reset 200 ns, key b4e1 msb first from 300 ns, 16 clocks of 10 mhz
* tdi moves on falling tck; rst_n low again at 2.2 us, tck stopped
vck ck 0 pulse(0 1.2 300n 1n 1n 49n 100n 16)
vdi di 0 pwl(0 0 250n 0 251n 1.2 350n 1.2 351n 0 450n 0 451n 1.2
+ 650n 1.2 651n 0 750n 0 751n 1.2 850n 1.2 851n 0 1050n 0 1051n 1.2
+ 1350n 1.2 1351n 0 1750n 0 1751n 1.2 1850n 1.2 1851n 0)
vrs rs 0 pwl(0 0 200n 0 201n 1.2 2200n 1.2 2201n 0)

* source impedance
rck ck tck 50
rdi di tdi 50
rrs rs rst_n 50
* no regulator here: power-on reset released
rpor vcore por_n 50

x1 tck tdi rst_n por_n vcore 0 tm tm_b tm_logic

* pin loads
ctm tm 0 50f
ctm_b tm_b 0 50f

.save v(tck) v(rst_n) v(tm) v(tm_b)
.tran 0.1n 2.4u 0 1n

.meas tran t_clk16 when v(tck)=0.6 rise=16
.meas tran t_tm_on when v(tm)={vcore/2} rise=1
.meas tran t_entry_ns param='(t_tm_on-t_clk16)*1e9'
.meas tran t_rst_fall when v(rst_n)=0.6 fall=1 td=2000n
.meas tran t_tm_off when v(tm)={vcore/2} fall=1 td=2000n
.meas tran t_reset_ns param='(t_tm_off-t_rst_fall)*1e9'
.meas tran tm_high_v avg v(tm) from=2000n to=2150n

.end
