# polrail design review

The plan was reviewed before design by reading it against the requirements, and then read
again for cases the first round missed. Each finding below held for the plan. The table gives
its failing case, its severity, the fix in the design and the run that shows it now. Runs are
`signoff run signoff/polrail.toml` (every corner, mismatch where the row asks) unless a bench
at one corner is named; every figure is from the schematic netlists.

| id | failing case | severity | fix | shown by |
|---|---|---|---|---|
| R1 | 1 to 10 mA in 10 ns needs 1.46 pC of pass-gate charge (qg_pc, step bench); a class-A pull-up lets the gate sag with vout, and even a fixed gate gives 122 mV at ss_hot | high | pass device 8000 um / 0.6 um sized from the ss_hot step; 18 pF gate capacitor and a pull-up coupled to vout by 4 pF instead of a 3 x Qg/10 ns class-A current | step at every corner: undershoot 90.6 to 116.3 mV (limit 120); qg_pc printed |
| R2 | wt without the follower gain, and Rc = 1/(1.2 gm1), misplace the zero | high | Rc = 1/gm7 + 1/(1.2 wt Cc) by the replica bias; wt = beta Af gm1/Cc | ac at every corner prints wz_over_wt = 1.30 to 1.38 beside pm_deg |
| R3 | entering or leaving test mode moves the rail | high | one tm edge, break-before-make in the vin domain, tg_fbs, force preset; reference filter, 32 kOhm fb path and 40 kOhm sense path (S2 below) | testmode rows testmode_vout_low and testmode_vout_high: 1.187 to 1.247 V over the corners |
| R4 | a reset with tck stopped leaves the switches open | medium | asynchronous rst_n clears tm at once | testmode exits by a reset with tck held low; cosim row logic_reset_async; tests/rtl unit test |
| R5 | vin up with vcore absent leaves the level-shifter latch undefined and can put vout on the force pad | high | vcore-good detector holds the shifter normal and resets the latch; benches drive tm through inverters on the vcore node | reg: two copies with vcore at 0, latch pushed to test and to normal through the vin ramp, rows no_vcore_vout_low and no_vcore_vout_high; lshift row lshift_no_vcore |
| R6 | a sliding key window and floating pins enter test mode by chance | medium | key accepted only as the first 16 clocks after reset; a wrong key locks out until reset | tests/rtl (wrong, partial and shifted keys, key after a wrong one); the bench around the model is pending |
| R7 | the shifter's weakest case (vcore 1.08 V, vin 3.6 V, -40 C, ss) is never simulated | medium | shifter sized to flip with 0.8 V of drive there | lshift rows lshift_gap_in_weak_drive and lshift_gap_out_weak_drive (second copy at 3.6 V and 1.08 V); sf and fs were run by hand only, the crossings run is pending |
| R8 | gate stress above 3.3 V | medium | L >= 0.6 um (NMOS) and 0.5 um (PMOS) wherever a gate can see vin | reg prints vgs_pass_max and vgs_tgdiv_max (3.60 V on tg_div at ff_hot, at L = 0.6 um); not every device is reported |
| R9 | divider mismatch alone breaks the 4 mV read | high | equal 2 um wide legs of six segments | offset_read, 20 samples at every corner: worst 1.653 mV |
| R10 | tg_div's off leakage through r1 corrupts the read at ff_hot | medium | tg_fbs bypasses r1 in test mode (through 32 kOhm, about 30 uV of error) | offset_read at ff_hot |
| R11 | a model without the gate node misses the droop | medium | not built yet | model_agreement, pending |
| R12 | the CI budget | medium | short benches, faults only on short benches | the whole signoff run takes about 5 minutes on 8 cores; step, the longest short bench, was cut to 7.5 us of simulated time to stay near its 10 s |
| S1 | offset_read bounded only above: a divider 1.5% off with a zero offset reads -9 mV and passes | high | pred_err_mv is the magnitude of 2 x offset less the output error, per sample | tests/cases testmode_read_low (9 mV), testmode_opposite (10 mV), testmode_agree (0 mV) |
| S2 | leaving test mode, inp falls in 3 ns and fb in about 20 ns, so the tail drives the gate down and vout drops by over 100 mV | high | on-chip reference filter matching the divider's time constant, force ahead of it, 32 kOhm in the fb path | testmode_vout_low at every corner |
