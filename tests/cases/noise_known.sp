noise measure: 10 kohm alone at 27 c, sqrt(4 k t r (10 mhz - 10 hz)) is 40.71 uv
* expect noise_uvrms 40.71 0.3
vin in 0 dc 0 ac 1
r1 in vout 10k
.control
noise v(vout) vin dec 20 10 10meg
.include ../../bench/noise_meas.inc
.endc
.end
