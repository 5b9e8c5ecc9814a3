ac measure: a loop gain that never falls to 0 dB in the sweep has no margin to read
* expect-fail
.include loop.inc
vdrive drive 0 dc 0 ac 1
xdut drive loop a0=1e9
xdt drive loop a0=1e9
.control
set gm7_rc = "20"
ac dec 40 10k 1g
.include ../../bench/ac_meas.inc
.endc
.end
