psrr measure: a circuit without a vout node has no rejection to read
* expect-fail
vin vin 0 dc 0 ac 1
r1 vin out 1k
r2 out 0 1k
.control
ac dec 20 1k 100meg
.include ../../bench/psrr_meas.inc
.endc
.end
