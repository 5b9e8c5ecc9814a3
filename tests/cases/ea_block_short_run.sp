ea block measure: the run ends before the read window
* expect-fail
vo vout 0 0.6012
vi inp 0 0.6
.control
tran 10n 9u
.include ../../bench/ea_block_meas.inc
.endc
.end
