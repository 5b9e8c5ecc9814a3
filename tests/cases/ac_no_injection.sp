ac measure: without the current source at the gate the zero cannot be read
* expect-fail
.include loop.inc
vrefs drive 0 dc 0 ac 1
xdut drive vout loop f2=20meg
xdt drive voutt loop f2=8meg
cext vout 0 1f
.control
.include ../../bench/ac_meas.inc
.endc
.end
