.subckt ea vin vss vbp inp inn n1 g vout
* input pair, one well tied to the tail
* gm/id about 15 at 10 uA, so gm1 tracks the bias core's 1/rb
xm1 n1a inn tail tail sg13_hv_pmos w=80u l=1u ng=8
xm2 n1 inp tail tail sg13_hv_pmos w=80u l=1u ng=8

* tail, 4 bias units
xm5 tail vbp vin vin sg13_hv_pmos w=32u l=2u ng=8

* mirror load, veff about 0.15 V, 24 um2 each for offset
xm3 n1a n1a vss vss sg13_hv_nmos w=12u l=2u ng=2
xm4 n1 n1a vss vss sg13_hv_nmos w=12u l=2u ng=2

* second stage, 40 bias units
* its gate follows vout through cf, so a droop raises the pull-up
* while the first stage is still slewing (R1)
xm6 g b6 vin vin sg13_hv_pmos w=320u l=2u ng=40
* no systematic offset: 20 x the w/l of xm4 at 20 x its current
* short, so n1 stays light and the rc c1 pole sits far above wt in test mode
xm7 g n1 vss vss sg13_hv_nmos w=72u l=0.6u ng=12

* pull-up coupling, rb6 (cf + cgs6) about 0.6 us, longer than a droop
xcf vout b6 cap_cmim w=51.6u l=51.6u
xrb6a vbp rb6a vss rppd w=0.5u l=48u b=0
xrb6b rb6a rb6b vss rppd w=0.5u l=48u b=0
xrb6c rb6b rb6c vss rppd w=0.5u l=48u b=0
xrb6d rb6c b6 vss rppd w=0.5u l=48u b=0
.ends ea
