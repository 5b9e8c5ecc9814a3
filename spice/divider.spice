.subckt divider vout fb bot vss
* two equal legs of six 2 um wide segments: sigma(r)/r about 0.05% each (R9)
xr1a vout r1a vss rppd w=2u l=75u b=0
xr1b r1a r1b vss rppd w=2u l=75u b=0
xr1c r1b r1c vss rppd w=2u l=75u b=0
xr1d r1c r1d vss rppd w=2u l=75u b=0
xr1e r1d r1e vss rppd w=2u l=75u b=0
xr1f r1e fb vss rppd w=2u l=75u b=0
xr2a fb r2a vss rppd w=2u l=75u b=0
xr2b r2a r2b vss rppd w=2u l=75u b=0
xr2c r2b r2c vss rppd w=2u l=75u b=0
xr2d r2c r2d vss rppd w=2u l=75u b=0
xr2e r2d r2e vss rppd w=2u l=75u b=0
xr2f r2e bot vss rppd w=2u l=75u b=0

* r1 c1 = r2 c2, with the amplifier's input counted in c2 (0.8 pF, 0.65 pF):
* fb falls in about 45 ns on leaving test mode, slowly enough that the pair's
* tail and drain capacitance do not kick n1 and dip vout
xc1 vout fb cap_cmim w=23.1u l=23.1u
xc2 fb vss cap_cmim w=20.8u l=20.8u
.ends divider
