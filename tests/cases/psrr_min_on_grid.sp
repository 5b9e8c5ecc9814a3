psrr measure: the band-pass tuned onto a sweep point (17.78 mhz), where the lowest rejection is touched and not crossed
* expect psrr_db 58.004 0.05
* expect psrr_min_db 12.04 0.05
* expect psrr_min_mhz 17.78 0.3
vin vin 0 dc 0 ac 1
l1 vin a 1u
c1 a b 80.1127p
r2 b vout 75
r3 vout 0 25
.control
ac dec 20 1k 100meg
.include ../../bench/psrr_meas.inc
.endc
.end
