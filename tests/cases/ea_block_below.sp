ea block measure: the buffer sits 2.5 mV below its input, read as a magnitude
* expect offset_mv 2.5 0.001
vo vout 0 0.5975
vi inp 0 0.6
.control
tran 10n 10u
.include ../../bench/ea_block_meas.inc
.endc
.end
