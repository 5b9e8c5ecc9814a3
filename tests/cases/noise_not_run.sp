noise measure: without a noise analysis there is no integrated noise to print
* expect-fail
vin in 0 dc 0 ac 1
r1 in vout 10k
.control
ac dec 20 10 10meg
.include ../../bench/noise_meas.inc
.endc
.end
