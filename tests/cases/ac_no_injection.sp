ac measure: without the current source at the gate the zero cannot be read
* expect-fail
.include loop.inc
vrefs drive 0 dc 0 ac 1
xdut drive loop f2=20meg
xdt drive loop f2=8meg
.control
.include ../../bench/ac_meas.inc
.endc
.end
