psrr measure: a series rlc band-pass into a 4:1 divider, 48.0 dB at 100 khz and 12.04 dB at its 10.0 mhz peak
* expect psrr_db 48.005 0.05
* expect psrr_min_db 12.04 0.05
* expect psrr_min_mhz 10.0 0.15
vin vin 0 dc 0 ac 1
l1 vin a 1u
c1 a b 253.3p
r2 b vout 75
r3 vout 0 25
.control
ac dec 20 1k 100meg
.include ../../bench/psrr_meas.inc
.endc
.end
