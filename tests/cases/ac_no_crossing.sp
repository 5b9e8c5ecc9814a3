ac measure: a loop gain that never falls to 0 dB in the sweep has no margin to read
* expect-fail
.include loop.inc
vrefs drive 0 dc 0 ac 1
iinj 0 xdut.g dc 0 ac 0
xdut drive vout loop a0=1e9
xdt drive voutt loop a0=1e9
cext vout 0 1f
.control
.include ../../bench/ac_meas.inc
.endc
.end
