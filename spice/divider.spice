.subckt divider vout t12 t09 bot vss
* twelve equal 2 um wide segments: sigma(r)/r about 0.05% each (R9)
* t12, 6 of 12 below vout, sets 1.20 V; t09, 4 of 12 below vout, sets 0.90 V
xr1a vout r1a vss rppd w=2u l=75u b=0
xr1b r1a r1b vss rppd w=2u l=75u b=0
xr1c r1b r1c vss rppd w=2u l=75u b=0
xr1d r1c t09 vss rppd w=2u l=75u b=0
xr1e t09 r1e vss rppd w=2u l=75u b=0
xr1f r1e t12 vss rppd w=2u l=75u b=0
xr2a t12 r2a vss rppd w=2u l=75u b=0
xr2b r2a r2b vss rppd w=2u l=75u b=0
xr2c r2b r2c vss rppd w=2u l=75u b=0
xr2d r2c r2d vss rppd w=2u l=75u b=0
xr2e r2d r2e vss rppd w=2u l=75u b=0
xr2f r2e bot vss rppd w=2u l=75u b=0

* speed-up capacitors, r c equal for each group of segments (4.8 pF a segment):
* 1.2 pF across the top four, 2.4 pF across the middle two, 0.8 pF across the
* bottom six with the amplifier's input counted (0.65 pF drawn). At t12 the
* string's time constant is the single-tap divider's, so the reference filter
* still matches on leaving test mode; at t09 the input's 0.15 pF leaves the
* tap 5% under-compensated
xca vout t09 cap_cmim w=28.3u l=28.3u
xcb t09 t12 cap_cmim w=40u l=40u
xcc t12 vss cap_cmim w=20.8u l=20.8u
.ends divider
