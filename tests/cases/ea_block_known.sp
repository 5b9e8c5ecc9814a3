ea block measure: the buffer sits 1.2 mV above its 0.6 V input
* expect offset_mv 1.2 0.001
vo vout 0 0.6012
vi inp 0 0.6
.control
tran 10n 10u
.include ../../bench/ea_block_meas.inc
.endc
.end
