# polrail crossings

The signed corners of signoff/polrail.toml are tt, ss at -40 C and 125 C (3.0 V), ff at
125 C (3.6 V) and, since this run, ff at -40 C and 3.6 V. The crossings below are the
other combinations that the specification's ranges allow: ss cold at 3.6 V, ff at 3.0 V
and cold, sf and fs at both temperature ends and both supplies, and slow transistors with
fast passives against fast transistors with slow passives. They are defined in
bench/crossing_corners.toml and run outside CI by `make crossings`:

    signoff sim bench/crossings.toml dc ac step psrr reg startup testmode bias lshift cosim --corner CROSSINGS -j 8 --out build/crossings
    signoff sim bench/crossings_ea.toml ea_block --corner CROSSINGS -j 8 --out build/crossings-ea
    signoff sim bench/crossings_comp.toml comp_block --corner CROSSINGS -j 8 --out build/crossings-comp

dc and testmode run their rows' 20 fixed mismatch seeds at every crossing, so accuracy and
offset_read are judged over mismatch there too. The tables were written from each run's
spec/values.csv by bench/crossings_table.tcl; each cell is the least and greatest value at
that corner over loads, supplies, ramps and samples. "met on the schematic" is signoff's
word for a bench in which some cells have no layout; ea, bias and comp are extracted in
every one of these runs.

## Extracted core

The whole-circuit run was made on revision 4a7b7d7 with ff_cold_3v6 among the crossings
(8 cores, about an hour, with other work on the machine). ac and psrr were run again with the decks' nodesets of the
revision that adds the ff_cold corner, at every crossing (`signoff sim bench/crossings.toml
ac psrr --corner CROSSINGS -j 6 --out build/crossings-ac`) and at ff_cold (`signoff sim
signoff/polrail.toml ac psrr --corner ff_cold --out build/ffcold`). The block benches were
run on the same revision.

| finding | figure | what was done |
|---|---|---|
| ac's operating point failed at ff, -40 C, 3.6 V (both loads) | phase_margin, unity_gain, zero_tracking, phase_margin_testmode not measured there | the shifter latches and the loop nodes get nodesets in ac and psrr; the case is the signed corner ff_cold, so CI runs it |
| power-up peak close to its row at sf, 125 C, 3.6 V | 1.3092 V (1 us ramp, 1.2 kOhm) against 1.32 V | met; b6 lags vin through cf on the fastest ramp and overdrives xm6 for a moment |
| comp block row at ff with slow passives | nulling_resistance 44.79 kOhm at ff_cold_slowrc, 34.08 at ff_hot_slowrc, 30.96 at ff_cold_3v0, against 10 to 30 kOhm | missed, and listed in signoff/pending. The block bench holds n1 at 0.8 V, above the replica's level at these corners, so xm16 has less overdrive than in the loop. In the loop the zero holds there (zero_tracking 1.10 to 1.18) |
| quiescent current at hot crossings | up to 428.96 uA at ss_hot_fastrc | the specification bounds quiescent current at typical alone (285.9 uA); printed, not judged |
| undershoot, worst crossing | 98.33 mV at ff_hot_slowrc | met (limit 120); the 90 mV stretch is missed at 7 of 16 |
| test-mode output, lowest | 1.1900 V at ss_hot_fastrc | met (limit 1.176) |

Every other row is met at every crossing.

### signoff's summary of the whole-circuit run

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output voltage, untrimmed, mean +/- 3 sigma of mismatch, VIN 3.0 and 3.6 V, 1 and 10 mA | at least 1.176, at most 1.224 | 1.1903 | V | fs_hot_3v0 iload=10m vdd=3.0, 3sigma of 20 samples | 1.1903 | 1.2062 | met on the schematic |
| Regulation-loop phase margin at 1 mA and 10 mA | at least 55 |  | deg |  |  |  | not measured |
| Regulation-loop phase margin, stretch goal | at least 65 |  | deg |  |  |  | not measured (stretch) |
| Regulation-loop unity-gain frequency at 10 mA | at least 5 |  | MHz |  |  |  | not measured |
| Undershoot on a 1 to 10 mA load step with 10 ns edges | at most 120 | 98.331 | mV | ff_hot_slowrc | 67.771 | 98.331 | met on the schematic |
| Undershoot on the 1 to 10 mA step, stretch goal | at most 90 | 98.331 | mV | ff_hot_slowrc | 67.771 | 98.331 | missed on the schematic (stretch) |
| Time from the start of the step until the output stays within 10 mV of its final value | at most 1 | 0.0515 | us | ff_hot_slowrc | 0.0135 | 0.0515 | met on the schematic |
| Supply rejection at 100 kHz, 10 mA | at least 30 | 49.687 | dB | ff_hot_slowrc iload=10m | 49.687 | 55.488 | met on the schematic |
| Input current less the load current, at 1 and 10 mA | at most 350 | 428.96 | uA | ss_hot_fastrc iload=1m | 206.05 | 428.96 | missed on the schematic |
| Test-mode offset times the divider ratio, less the closed-loop output error at 1 mA | at most 4 | 1.736 | mV | ff_hot_3v0 sample 2 | 2.2204e-13 | 1.736 | met on the schematic |
| Screen time: first key clock to a sense reading settled within 0.2 mV | at most 1000 | 5.283 | us | ff_hot_slowrc sample 10 | 4.615 | 5.283 | met on the schematic |
| Whole circuit with its logic: output at 1 and 10 mA after power-up, typical corner | at least 1.176, at most 1.224 | 1.1997 | V | ff_hot_3v0 | 1.1997 | 1.1999 | met on the schematic |
| Whole circuit with its logic: output at 1 and 10 mA after power-up | at least 1.176, at most 1.224 | 1.1997 | V | ff_hot_3v0 | 1.1997 | 1.1999 | met on the schematic |
| Time after VIN settles until the output stays within 2% of 1.20 V, 1 us and 200 us ramps | at most 50 | 0.27793 | us | sf_hot_3v6 tramp=1u | 0 | 0.27793 | met on the schematic |
| Lowest output through test-mode entry, read, and exit by a reset with tck held, at 1 mA | at least 1.176 | 1.19 | V | ss_hot_fastrc | 1.19 | 1.1972 | met on the schematic |
| Highest output through test-mode entry, read, and exit by a reset with tck held, at 1 mA | at most 1.32 | 1.2464 | V | ss_hot_fastrc | 1.2148 | 1.2464 | met on the schematic |
| Lowest output after the vin ramp with vcore absent, level-shifter latch pushed to either state | at least 1.176 | 1.1997 | V | ff_cold_3v0 | 1.1997 | 1.1999 | met on the schematic |
| Highest output after the vin ramp with vcore absent, level-shifter latch pushed to either state | at most 1.32 | 1.1999 | V | sf_hot_3v6 | 1.1997 | 1.1999 | met on the schematic |
| Highest output after a vin ramp of 1, 10 or 200 us, into 120 Ohm (10 mA) or 1.2 kOhm (1 mA) | at most 1.32 | 1.3092 | V | sf_hot_3v6 rload=1.2k tramp=1u | 1.1997 | 1.3092 | met on the schematic |
| Highest output of the whole circuit with its logic through power-up, vcore late, 1 mA | at most 1.32 | 1.2079 | V | sf_hot_3v6 | 1.2023 | 1.2079 | met on the schematic |
| Output above its settled 10 mA level on the 10 to 1 mA release with a 10 ns edge | at most 120 | 87.112 | mV | ff_hot_slowrc | 58.222 | 87.112 | met on the schematic |
| Nulling-resistor zero over loop unity-gain frequency, from node voltages, at 1 and 10 mA | at least 0.96, at most 1.44 |  |  |  |  |  | not measured |
| Loop phase margin in test mode (beta = 1) at 1 mA and 10 mA | at least 45 |  | deg |  |  |  | not measured |
| Bias block supply current, start-up leg included | at most 25 | 22.151 | uA | ss_hot_fastrc | 11.097 | 22.151 | met |
| Bias core start-up after a 1 us vin ramp | at most 10 | 0.55028 | us | ss_cold_fastrc | 0.13534 | 0.55028 | met |
| Break-before-make on entering test mode | at least 1 | 2.0781 | ns | ff_cold_3v6 | 2.0781 | 4.8575 | met on the schematic |
| Break-before-make on leaving test mode | at least 1 | 2.2503 | ns | ff_cold_3v6 | 2.2503 | 5.2134 | met on the schematic |
| Break-before-make on entering test mode at vin 3.6 V and vcore 1.08 V | at least 1 | 2.0773 | ns | ff_cold_3v0 | 2.0773 | 3.8264 | met on the schematic |
| Break-before-make on leaving test mode at vin 3.6 V and vcore 1.08 V | at least 1 | 2.2499 | ns | ff_cold_3v0 | 2.2499 | 4.1285 | met on the schematic |
| Switches held in normal mode with vcore absent, from either latch state (1 = held) | at least 1 | 1 |  | ss_cold_3v6 | 1 | 1 | met on the schematic |
| Level shifter and vcore detector current from vin | at most 2 | 1.0869 | uA | sf_cold_3v6 | 0.26894 | 1.0869 | met on the schematic |
| Test-mode logic in the analog run: rst_n falling to tm low, tck held | at most 50 | 1.2209 | ns | ss_cold_3v6 | 1.1117 | 1.2209 | met |

### Whole-circuit rows a corner

| row | unit | ss_cold_3v6 | ff_hot_3v0 | ff_cold_3v0 | ff_cold_3v6 | sf_cold_3v0 | sf_cold_3v6 | sf_hot_3v0 | sf_hot_3v6 |
|---|---|---|---|---|---|---|---|---|---|
| accuracy | V | 1.1911 to 1.2056 | 1.1903 to 1.206 | 1.1909 to 1.2054 | 1.1909 to 1.2054 | 1.1912 to 1.2055 | 1.1912 to 1.2055 | 1.1906 to 1.2061 | 1.1906 to 1.2061 |
| undershoot | mV | 72.992 | 93.448 | 69.202 | 67.771 | 72.001 | 70.654 | 97.758 | 96.411 |
| undershoot_stretch | mV | 72.992 | 93.448 | 69.202 | 67.771 | 72.001 | 70.654 | 97.758 | 96.411 |
| recovery | us | 0.0355 | 0.0355 | 0.0135 | 0.0135 | 0.0285 | 0.0285 | 0.0445 | 0.0445 |
| psrr | dB | 50.677 | 54.047 | 55.434 | 55.488 | 52.785 | 52.876 | 51.418 | 51.408 |
| quiescent | uA | 210.15 to 215.4 | 416.66 to 416.89 | 251.11 to 251.15 | 260.73 to 265.99 | 221.4 to 221.44 | 230.16 to 235.41 | 368.08 to 368.31 | 377.68 to 381.86 |
| offset_read | mV | 2.2204e-13 to 1.364 | 0.023 to 1.736 | 0.13 to 1.519 | 0.136 to 1.503 | 0.102 to 1.469 | 0.096 to 1.465 | 0.069 to 1.578 | 0.098 to 1.55 |
| read_time | us | 5.175 to 5.183 | 4.809 to 4.819 | 4.639 to 4.651 | 4.615 to 4.625 | 4.951 to 4.961 | 4.923 to 4.933 | 5.113 to 5.123 | 5.061 to 5.071 |
| regulates_tt | V | 1.1999 | 1.1997 | 1.1997 | 1.1997 | 1.1998 | 1.1998 | 1.1998 to 1.1999 | 1.1999 |
| regulates | V | 1.1999 | 1.1997 | 1.1997 | 1.1997 | 1.1998 | 1.1998 | 1.1998 to 1.1999 | 1.1999 |
| startup | us | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 to 0.27793 |
| testmode_vout_low | V | 1.1956 | 1.1943 | 1.1968 | 1.1966 | 1.1971 | 1.1962 | 1.1927 | 1.1962 |
| testmode_vout_high | V | 1.2164 | 1.2425 | 1.2358 | 1.234 | 1.2244 | 1.2225 | 1.2318 | 1.2272 |
| no_vcore_vout_low | V | 1.1999 | 1.1997 | 1.1997 | 1.1997 | 1.1998 | 1.1998 | 1.1999 | 1.1999 |
| no_vcore_vout_high | V | 1.1999 | 1.1997 | 1.1997 | 1.1997 | 1.1998 | 1.1998 | 1.1999 | 1.1999 |
| startup_peak | V | 1.1999 to 1.2185 | 1.1997 to 1.2128 | 1.1997 to 1.2113 | 1.1997 to 1.2134 | 1.1998 to 1.2129 | 1.1998 to 1.2164 | 1.1999 to 1.2148 | 1.2 to 1.3092 |
| reg_power_up_peak | V | 1.204 | 1.2023 | 1.2026 | 1.2031 | 1.203 | 1.2037 | 1.2034 | 1.2079 |
| release_overshoot | mV | 66.773 | 80.025 | 60.102 | 58.222 | 64.814 | 62.863 | 85.66 | 83.883 |
| bias_current | uA | 11.101 | 21.572 | 13.068 | 13.858 | 11.505 | 12.23 | 19.047 | 19.648 |
| bias_start | us | 0.40264 | 0.24477 | 0.39292 | 0.23442 | 0.49529 | 0.23559 | 0.23594 | 0.274 |
| lshift_gap_in | ns | 2.716 | 4.1489 | 2.5985 | 2.0781 | 2.938 | 2.3344 | 4.6748 | 3.7148 |
| lshift_gap_out | ns | 2.9205 | 4.4652 | 2.7951 | 2.2503 | 3.1493 | 2.5161 | 5.0075 | 3.9972 |
| lshift_gap_in_weak_drive | ns | 2.716 | 3.3138 | 2.0773 | 2.0797 | 2.3346 | 2.3344 | 3.7147 | 3.7148 |
| lshift_gap_out_weak_drive | ns | 2.9205 | 3.5857 | 2.2499 | 2.2516 | 2.5165 | 2.5161 | 3.9971 | 3.9972 |
| lshift_no_vcore |  | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| lshift_quiescent | uA | 0.94876 | 0.26894 | 0.38861 | 0.89016 | 0.5348 | 1.0869 | 0.35068 | 0.66742 |
| logic_reset_async | ns | 1.2209 | 1.1577 | 1.1615 | 1.1615 | 1.1972 | 1.1972 | 1.1685 | 1.1685 |

| row | unit | fs_cold_3v0 | fs_cold_3v6 | fs_hot_3v0 | fs_hot_3v6 | ss_hot_fastrc | ss_cold_fastrc | ff_hot_slowrc | ff_cold_slowrc |
|---|---|---|---|---|---|---|---|---|---|
| accuracy | V | 1.1909 to 1.2056 | 1.1909 to 1.2056 | 1.1903 to 1.2062 | 1.1903 to 1.2062 | 1.1906 to 1.206 | 1.1911 to 1.2055 | 1.1904 to 1.2062 | 1.1909 to 1.2056 |
| undershoot | mV | 71.73 | 70.42 | 96.802 | 95.423 | 94.441 | 69.697 | 98.331 | 71.911 |
| undershoot_stretch | mV | 71.73 | 70.42 | 96.802 | 95.423 | 94.441 | 69.697 | 98.331 | 71.911 |
| recovery | us | 0.0285 | 0.0285 | 0.0445 | 0.0435 | 0.0375 | 0.0135 | 0.0515 | 0.0335 |
| psrr | dB | 53.025 | 53.119 | 52.01 | 52.017 | 54.069 | 55.458 | 49.687 | 50.759 |
| quiescent | uA | 226.29 to 226.31 | 235.01 to 240.27 | 375.59 to 375.8 | 385.07 to 389.27 | 428.65 to 428.96 | 257.69 to 257.75 | 337.22 to 341.44 | 206.05 to 211.33 |
| offset_read | mV | 0.088 to 1.455 | 0.081 to 1.449 | 0.037 to 1.611 | 0.064 to 1.584 | 0.012 to 1.726 | 0.101 to 1.548 | 0.074 to 1.435 | 0.023 to 1.341 |
| read_time | us | 4.943 to 4.953 | 4.919 to 4.927 | 5.099 to 5.111 | 5.053 to 5.063 | 4.853 to 4.865 | 4.663 to 4.673 | 5.275 to 5.283 | 5.167 to 5.175 |
| regulates_tt | V | 1.1997 to 1.1998 | 1.1998 | 1.1998 | 1.1998 to 1.1999 | 1.1998 | 1.1998 | 1.1999 | 1.1998 |
| regulates | V | 1.1997 to 1.1998 | 1.1998 | 1.1998 | 1.1998 to 1.1999 | 1.1998 | 1.1998 | 1.1999 | 1.1998 |
| startup | us | 0 | 0 | 0 | 0 to 0.007 | 0 | 0 | 0 to 0.18723 | 0 |
| testmode_vout_low | V | 1.1972 | 1.1965 | 1.1934 | 1.1956 | 1.19 | 1.1969 | 1.1965 | 1.195 |
| testmode_vout_high | V | 1.2239 | 1.2221 | 1.2305 | 1.2263 | 1.2464 | 1.2378 | 1.2148 | 1.2172 |
| no_vcore_vout_low | V | 1.1998 | 1.1998 | 1.1998 | 1.1998 | 1.1998 | 1.1998 | 1.1999 | 1.1998 |
| no_vcore_vout_high | V | 1.1998 | 1.1998 | 1.1998 | 1.1999 | 1.1998 | 1.1998 | 1.1999 | 1.1998 |
| startup_peak | V | 1.1998 to 1.2121 | 1.1998 to 1.2146 | 1.1998 to 1.2025 | 1.1999 to 1.2297 | 1.1998 to 1.2013 | 1.1998 to 1.211 | 1.1999 to 1.28 | 1.1998 to 1.2172 |
| reg_power_up_peak | V | 1.2029 | 1.2035 | 1.2025 | 1.203 | 1.2023 | 1.2025 | 1.2049 | 1.2041 |
| release_overshoot | mV | 64.19 | 62.263 | 84.901 | 83.153 | 81.331 | 61.307 | 87.112 | 65.358 |
| bias_current | uA | 11.729 | 12.437 | 19.418 | 20.004 | 22.151 | 13.28 | 17.598 | 11.097 |
| bias_start | us | 0.51648 | 0.28859 | 0.21092 | 0.26701 | 0.13534 | 0.55028 | 0.29475 | 0.22087 |
| lshift_gap_in | ns | 3.0462 | 2.4006 | 4.8406 | 3.8232 | 4.8575 | 3.0769 | 3.7174 | 2.3273 |
| lshift_gap_out | ns | 3.2673 | 2.5912 | 5.1912 | 4.1223 | 5.2134 | 3.3046 | 3.9968 | 2.5071 |
| lshift_gap_in_weak_drive | ns | 2.4005 | 2.4006 | 3.8247 | 3.8232 | 3.8264 | 2.4167 | 3.717 | 2.3293 |
| lshift_gap_out_weak_drive | ns | 2.5909 | 2.5912 | 4.1213 | 4.1223 | 4.1285 | 2.6125 | 3.9998 | 2.5073 |
| lshift_no_vcore |  | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| lshift_quiescent | uA | 0.47689 | 0.99407 | 0.31747 | 0.61412 | 0.30126 | 0.44928 | 0.55712 | 0.89016 |
| logic_reset_async | ns | 1.1467 | 1.1467 | 1.1117 | 1.1117 | 1.1911 | 1.2209 | 1.1577 | 1.1615 |

### ac and psrr with nodesets

| row | unit | ss_cold_3v6 | ff_hot_3v0 | ff_cold_3v0 | sf_cold_3v0 | sf_cold_3v6 | sf_hot_3v0 | sf_hot_3v6 | fs_cold_3v0 |
|---|---|---|---|---|---|---|---|---|---|
| phase_margin | deg | 111.06 to 112.81 | 105.89 to 109.4 | 105.79 to 108.04 | 108.86 to 110.85 | 109.23 to 111.23 | 109.09 to 112.28 | 109.35 to 112.57 | 108.15 to 110.12 |
| phase_margin_stretch | deg | 111.06 to 112.81 | 105.89 to 109.4 | 105.79 to 108.04 | 108.86 to 110.85 | 109.23 to 111.23 | 109.09 to 112.28 | 109.35 to 112.57 | 108.15 to 110.12 |
| unity_gain | MHz | 8.2226 | 10.594 | 11.275 | 9.4683 | 9.7575 | 8.9534 | 9.1464 | 9.4232 |
| psrr | dB | 50.677 | 54.047 | 55.434 | 52.785 | 52.876 | 51.418 | 51.408 | 53.025 |
| zero_tracking |  | 1.0918 to 1.1288 | 1.1042 to 1.1297 | 1.1334 to 1.171 | 1.0934 to 1.1314 | 1.0769 to 1.1145 | 1.0589 to 1.0849 | 1.0474 to 1.0734 | 1.1387 to 1.176 |
| phase_margin_testmode | deg | 93.974 to 96.406 | 85.997 to 90.953 | 86.181 to 89.362 | 90.505 to 93.301 | 91.039 to 93.848 | 90.515 to 94.996 | 90.797 to 95.361 | 89.885 to 92.64 |

| row | unit | fs_cold_3v6 | fs_hot_3v0 | fs_hot_3v6 | ss_hot_fastrc | ss_cold_fastrc | ff_hot_slowrc | ff_cold_slowrc |
|---|---|---|---|---|---|---|---|---|
| phase_margin | deg | 108.53 to 110.52 | 108.28 to 111.44 | 108.53 to 111.74 | 106.56 to 110.16 | 106.35 to 108.64 | 110.49 to 113.36 | 110.51 to 112.25 |
| phase_margin_stretch | deg | 108.53 to 110.52 | 108.28 to 111.44 | 108.53 to 111.74 | 106.56 to 110.16 | 106.35 to 108.64 | 110.49 to 113.36 | 110.51 to 112.25 |
| unity_gain | MHz | 9.7024 | 8.8914 | 9.0772 | 10.672 | 11.219 | 7.7282 | 8.3041 |
| psrr | dB | 53.119 | 52.01 | 52.017 | 54.069 | 55.458 | 49.687 | 50.759 |
| zero_tracking |  | 1.1219 to 1.1591 | 1.1063 to 1.1315 | 1.0942 to 1.1198 | 1.0567 to 1.082 | 1.1018 to 1.1393 | 1.1014 to 1.1271 | 1.1195 to 1.1575 |
| phase_margin_testmode | deg | 90.45 to 93.201 | 89.798 to 94.203 | 90.127 to 94.585 | 86.8 to 91.877 | 86.84 to 90.093 | 93.074 to 97.028 | 93.368 to 95.75 |

At ff_cold (now a signed corner):

| row | unit | ff_cold |
|---|---|---|
| phase_margin | deg | 106.19 to 108.46 |
| phase_margin_stretch | deg | 106.19 to 108.46 |
| unity_gain | MHz | 11.61 |
| psrr | dB | 55.488 |
| zero_tracking |  | 1.1171 to 1.1545 |
| phase_margin_testmode | deg | 86.785 to 89.971 |

### Block benches

| row | unit | ss_cold_3v6 | ff_hot_3v0 | ff_cold_3v0 | sf_cold_3v0 | sf_cold_3v6 | sf_hot_3v0 | sf_hot_3v6 | fs_cold_3v0 |
|---|---|---|---|---|---|---|---|---|---|
| ea_offset | mV | 0.073 | 0.1464 | 0.0069 | 0.0509 | 0.0504 | 0.2363 | 0.2372 | 0.0165 |

| row | unit | fs_cold_3v6 | fs_hot_3v0 | fs_hot_3v6 | ss_hot_fastrc | ss_cold_fastrc | ff_hot_slowrc | ff_cold_slowrc |
|---|---|---|---|---|---|---|---|---|
| ea_offset | mV | 0.0159 | 0.1707 | 0.1707 | 0.2397 | 0.0619 | 0.1611 | 0.0043 |

| row | unit | ss_cold_3v6 | ff_hot_3v0 | ff_cold_3v0 | sf_cold_3v0 | sf_cold_3v6 | sf_hot_3v0 | sf_hot_3v6 | fs_cold_3v0 |
|---|---|---|---|---|---|---|---|---|---|
| nulling_resistance | kOhm | 18.593 | 26.199 | 30.965 | 20.195 | 19.596 | 23.651 | 23.186 | 28.489 |

| row | unit | fs_cold_3v6 | fs_hot_3v0 | fs_hot_3v6 | ss_hot_fastrc | ss_cold_fastrc | ff_hot_slowrc | ff_cold_slowrc |
|---|---|---|---|---|---|---|---|---|
| nulling_resistance | kOhm | 27.333 | 26.971 | 26.368 | 19.595 | 15.493 | 34.08 | 44.788 |

## Schematic

The same crossings were run with every block schematic and wire-load estimates on
revision 8085dca (`make crossings-schematic`, about 20 minutes on 8 cores):

    signoff sim bench/crossings.toml dc ac step psrr reg startup testmode bias lshift cosim --corner CROSSINGS --schematic -j 8 --out build/crossings-schematic

Every row is met at every crossing, the quiescent current aside, which exceeds 350 uA at
the hot crossings (429.2 uA at ss_hot_fastrc) and is judged at typical alone. The worst
undershoot is 97.85 mV at ff_hot_slowrc, the lowest test-mode output 1.1903 V at
ss_hot_fastrc, and the power-up peak 1.3037 V at sf, 125 C, 3.6 V (1 us ramp, 1.2 kOhm).
The ac operating point converged at every crossing. Extraction moves the worst figures
little: undershoot by under 1 mV, the least phase margin by about 2 degrees (107.98 on the
schematic, 105.79 extracted) and the zero ratio down by about 0.04.

An earlier schematic run, before the layouts and on revision 7982ec2, kept only its
summary: every row was met except an ac and psrr operating point at fs, -40 C (fixed by
rshunt = 1e10) and the hot quiescent current; undershoot at most 98.0 mV, test-mode output
at least 1.184 V, power-up peak 1.304 V at sf, 125 C, 3.6 V.

### signoff's summary of the schematic run

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output voltage, untrimmed, mean +/- 3 sigma of mismatch, VIN 3.0 and 3.6 V, 1 and 10 mA | at least 1.176, at most 1.224 | 1.1908 | V | ff_hot_3v0 iload=10m vdd=3.0, 3sigma of 20 samples | 1.1908 | 1.2082 | met on the schematic |
| Regulation-loop phase margin at 1 mA and 10 mA | at least 55 | 107.98 | deg | ff_hot_3v0 iload=1m | 107.98 | 114.72 | met on the schematic |
| Regulation-loop phase margin, stretch goal | at least 65 | 107.98 | deg | ff_hot_3v0 iload=1m | 107.98 | 114.72 | met on the schematic (stretch) |
| Regulation-loop unity-gain frequency at 10 mA | at least 5 | 7.5572 | MHz | ff_hot_slowrc iload=10m | 7.5572 | 11.041 | met on the schematic |
| Undershoot on a 1 to 10 mA load step with 10 ns edges | at most 120 | 97.853 | mV | ff_hot_slowrc | 68.261 | 97.853 | met on the schematic |
| Undershoot on the 1 to 10 mA step, stretch goal | at most 90 | 97.853 | mV | ff_hot_slowrc | 68.261 | 97.853 | missed on the schematic (stretch) |
| Time from the start of the step until the output stays within 10 mV of its final value | at most 1 | 0.051976 | us | ff_hot_slowrc | 0.012739 | 0.051976 | met on the schematic |
| Supply rejection at 100 kHz, 10 mA | at least 30 | 49.543 | dB | ff_hot_slowrc iload=10m | 49.543 | 55.248 | met on the schematic |
| Input current less the load current, at 1 and 10 mA | at most 350 | 429.2 | uA | ss_hot_fastrc iload=1m | 206.15 | 429.2 | missed on the schematic |
| Test-mode offset times the divider ratio, less the closed-loop output error at 1 mA | at most 4 | 1.301 | mV | ff_hot_3v0 sample 18 | 0.001 | 1.301 | met on the schematic |
| Screen time: first key clock to a sense reading settled within 0.2 mV | at most 1000 | 5.281 | us | ff_hot_slowrc sample 2 | 4.639 | 5.281 | met on the schematic |
| Whole circuit with its logic: output at 1 and 10 mA after power-up, typical corner | at least 1.176, at most 1.224 | 1.1997 | V | ff_hot_3v0 | 1.1997 | 1.1999 | met on the schematic |
| Whole circuit with its logic: output at 1 and 10 mA after power-up | at least 1.176, at most 1.224 | 1.1997 | V | ff_hot_3v0 | 1.1997 | 1.1999 | met on the schematic |
| Time after VIN settles until the output stays within 2% of 1.20 V, 1 us and 200 us ramps | at most 50 | 0.28027 | us | sf_hot_3v6 tramp=1u | 0 | 0.28027 | met on the schematic |
| Lowest output through test-mode entry, read, and exit by a reset with tck held, at 1 mA | at least 1.176 | 1.1903 | V | ss_hot_fastrc | 1.1903 | 1.1972 | met on the schematic |
| Highest output through test-mode entry, read, and exit by a reset with tck held, at 1 mA | at most 1.32 | 1.2461 | V | ss_hot_fastrc | 1.2147 | 1.2461 | met on the schematic |
| Lowest output after the vin ramp with vcore absent, level-shifter latch pushed to either state | at least 1.176 | 1.1997 | V | ff_cold_3v0 | 1.1997 | 1.1999 | met on the schematic |
| Highest output after the vin ramp with vcore absent, level-shifter latch pushed to either state | at most 1.32 | 1.1999 | V | sf_hot_3v6 | 1.1997 | 1.1999 | met on the schematic |
| Highest output after a vin ramp of 1, 10 or 200 us, into 120 Ohm (10 mA) or 1.2 kOhm (1 mA) | at most 1.32 | 1.3037 | V | sf_hot_3v6 rload=1.2k tramp=1u | 1.1997 | 1.3037 | met on the schematic |
| Highest output of the whole circuit with its logic through power-up, vcore late, 1 mA | at most 1.32 | 1.2075 | V | sf_hot_3v6 | 1.2024 | 1.2075 | met on the schematic |
| Output above its settled 10 mA level on the 10 to 1 mA release with a 10 ns edge | at most 120 | 84.662 | mV | ff_hot_slowrc | 57.87 | 84.662 | met on the schematic |
| Nulling-resistor zero over loop unity-gain frequency, from node voltages, at 1 and 10 mA | at least 0.96, at most 1.44 | 1.0844 |  | sf_hot_3v6 iload=1m | 1.0844 | 1.2099 | met on the schematic |
| Loop phase margin in test mode (beta = 1) at 1 mA and 10 mA | at least 45 | 88.876 | deg | ff_hot_3v0 iload=1m | 88.876 | 98.895 | met on the schematic |
| Bias block supply current, start-up leg included | at most 25 | 22.185 | uA | ss_hot_fastrc | 11.136 | 22.185 | met on the schematic |
| Bias core start-up after a 1 us vin ramp | at most 10 | 0.63537 | us | ss_cold_fastrc | 0.10182 | 0.63537 | met on the schematic |
| Break-before-make on entering test mode | at least 1 | 2.3273 | ns | ff_cold_slowrc | 2.3273 | 4.8575 | met on the schematic |
| Break-before-make on leaving test mode | at least 1 | 2.5071 | ns | ff_cold_slowrc | 2.5071 | 5.2134 | met on the schematic |
| Break-before-make on entering test mode at vin 3.6 V and vcore 1.08 V | at least 1 | 2.0773 | ns | ff_cold_3v0 | 2.0773 | 3.8264 | met on the schematic |
| Break-before-make on leaving test mode at vin 3.6 V and vcore 1.08 V | at least 1 | 2.2499 | ns | ff_cold_3v0 | 2.2499 | 4.1285 | met on the schematic |
| Switches held in normal mode with vcore absent, from either latch state (1 = held) | at least 1 | 1 |  | ss_cold_3v6 | 1 | 1 | met on the schematic |
| Level shifter and vcore detector current from vin | at most 2 | 1.0869 | uA | sf_cold_3v6 | 0.26894 | 1.0869 | met on the schematic |
| Test-mode logic in the analog run: rst_n falling to tm low, tck held | at most 50 | 1.2209 | ns | ss_cold_3v6 | 1.1117 | 1.2209 | met |

### Whole-circuit rows a corner, schematic

| row | unit | ss_cold_3v6 | ff_hot_3v0 | ff_cold_3v0 | sf_cold_3v0 | sf_cold_3v6 | sf_hot_3v0 | sf_hot_3v6 | fs_cold_3v0 |
|---|---|---|---|---|---|---|---|---|---|
| accuracy | V | 1.1919 to 1.2073 | 1.1908 to 1.2081 | 1.1916 to 1.2072 | 1.1919 to 1.2072 | 1.1919 to 1.2072 | 1.1911 to 1.2081 | 1.1911 to 1.2081 | 1.1917 to 1.2073 |
| phase_margin | deg | 112.76 to 114.39 | 107.98 to 111.31 | 108.03 to 110.12 | 110.88 to 112.7 | 111.26 to 113.11 | 110.98 to 114 | 111.27 to 114.32 | 110.04 to 111.88 |
| phase_margin_stretch | deg | 112.76 to 114.39 | 107.98 to 111.31 | 108.03 to 110.12 | 110.88 to 112.7 | 111.26 to 113.11 | 110.98 to 114 | 111.27 to 114.32 | 110.04 to 111.88 |
| unity_gain | MHz | 8.0461 | 10.364 | 11.041 | 9.2561 | 9.5302 | 8.7406 | 8.9174 | 9.2391 |
| undershoot | mV | 72.244 | 92.085 | 68.261 | 71.486 | 69.919 | 96.481 | 95.209 | 71.097 |
| undershoot_stretch | mV | 72.244 | 92.085 | 68.261 | 71.486 | 69.919 | 96.481 | 95.209 | 71.097 |
| recovery | us | 0.035688 | 0.035327 | 0.012739 | 0.02985 | 0.028714 | 0.045354 | 0.045093 | 0.028814 |
| psrr | dB | 50.502 | 53.905 | 55.244 | 52.588 | 52.686 | 51.265 | 51.26 | 52.845 |
| quiescent | uA | 210.34 to 215.59 | 416.83 to 417.06 | 251.33 to 251.37 | 221.6 to 221.64 | 230.32 to 235.57 | 368.21 to 368.44 | 377.77 to 381.96 | 226.53 to 226.55 |
| offset_read | mV | 0.001 to 0.942 | 0.097 to 1.301 | 0.036 to 1.085 | 0.066 to 1.037 | 0.062 to 1.034 | 0.022 to 1.144 | 0.005 to 1.119 | 0.054 to 1.026 |
| read_time | us | 5.177 to 5.183 | 4.807 to 4.817 | 4.639 to 4.649 | 4.951 to 4.961 | 4.923 to 4.931 | 5.113 to 5.121 | 5.061 to 5.071 | 4.943 to 4.951 |
| regulates_tt | V | 1.1999 | 1.1997 | 1.1997 | 1.1998 | 1.1998 | 1.1998 to 1.1999 | 1.1999 | 1.1997 |
| regulates | V | 1.1999 | 1.1997 | 1.1997 | 1.1998 | 1.1998 | 1.1998 to 1.1999 | 1.1999 | 1.1997 |
| startup | us | 0 | 0 | 0 | 0 | 0 | 0 | 0 to 0.28027 | 0 |
| testmode_vout_low | V | 1.1958 | 1.1939 | 1.1967 | 1.1972 | 1.1964 | 1.1928 | 1.196 | 1.1971 |
| testmode_vout_high | V | 1.2162 | 1.2422 | 1.2355 | 1.2242 | 1.2223 | 1.2315 | 1.227 | 1.2237 |
| no_vcore_vout_low | V | 1.1999 | 1.1997 | 1.1997 | 1.1998 | 1.1998 | 1.1999 | 1.1999 | 1.1997 |
| no_vcore_vout_high | V | 1.1999 | 1.1997 | 1.1997 | 1.1998 | 1.1998 | 1.1999 | 1.1999 | 1.1997 |
| startup_peak | V | 1.1999 to 1.2199 | 1.1997 to 1.2128 | 1.1997 to 1.2124 | 1.1998 to 1.2142 | 1.1998 to 1.218 | 1.1999 to 1.2136 | 1.1999 to 1.3037 | 1.1998 to 1.2134 |
| reg_power_up_peak | V | 1.2042 | 1.2024 | 1.2027 | 1.2031 | 1.2038 | 1.2033 | 1.2075 | 1.203 |
| release_overshoot | mV | 63.916 | 77.523 | 57.87 | 62.27 | 60.241 | 82.922 | 81.11 | 61.718 |
| zero_tracking |  | 1.1272 to 1.1638 | 1.1416 to 1.1639 | 1.1717 to 1.2067 | 1.1326 to 1.1675 | 1.1141 to 1.1514 | 1.0967 to 1.1196 | 1.0844 to 1.1094 | 1.1755 to 1.2099 |
| phase_margin_testmode | deg | 96.296 to 98.551 | 88.876 to 93.608 | 89.147 to 92.118 | 93.243 to 95.832 | 93.781 to 96.372 | 93.191 to 97.448 | 93.526 to 97.826 | 92.428 to 94.999 |
| bias_current | uA | 11.142 | 21.604 | 13.103 | 11.54 | 12.27 | 19.078 | 19.685 | 11.764 |
| bias_start | us | 0.49993 | 0.22941 | 0.47606 | 0.58494 | 0.37042 | 0.10182 | 0.2632 | 0.6202 |
| lshift_gap_in | ns | 2.716 | 4.1489 | 2.5985 | 2.938 | 2.3344 | 4.6748 | 3.7148 | 3.0462 |
| lshift_gap_out | ns | 2.9205 | 4.4652 | 2.7951 | 3.1493 | 2.5161 | 5.0075 | 3.9972 | 3.2673 |
| lshift_gap_in_weak_drive | ns | 2.716 | 3.3138 | 2.0773 | 2.3346 | 2.3344 | 3.7147 | 3.7148 | 2.4005 |
| lshift_gap_out_weak_drive | ns | 2.9205 | 3.5857 | 2.2499 | 2.5165 | 2.5161 | 3.9971 | 3.9972 | 2.5909 |
| lshift_no_vcore |  | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| lshift_quiescent | uA | 0.94876 | 0.26894 | 0.38861 | 0.5348 | 1.0869 | 0.35068 | 0.66742 | 0.47689 |
| logic_reset_async | ns | 1.2209 | 1.1577 | 1.1615 | 1.1972 | 1.1972 | 1.1685 | 1.1685 | 1.1467 |

| row | unit | fs_cold_3v6 | fs_hot_3v0 | fs_hot_3v6 | ss_hot_fastrc | ss_cold_fastrc | ff_hot_slowrc | ff_cold_slowrc |
|---|---|---|---|---|---|---|---|---|
| accuracy | V | 1.1917 to 1.2073 | 1.1908 to 1.2082 | 1.1908 to 1.2082 | 1.191 to 1.2081 | 1.1918 to 1.2072 | 1.1909 to 1.2082 | 1.1917 to 1.2073 |
| phase_margin | deg | 110.43 to 112.29 | 110.04 to 113.07 | 110.33 to 113.39 | 108.86 to 112.25 | 108.77 to 110.87 | 111.98 to 114.72 | 112.09 to 113.72 |
| phase_margin_stretch | deg | 110.43 to 112.29 | 110.04 to 113.07 | 110.33 to 113.39 | 108.86 to 112.25 | 108.77 to 110.87 | 111.98 to 114.72 | 112.09 to 113.72 |
| unity_gain | MHz | 9.5024 | 8.7092 | 8.8807 | 10.431 | 10.988 | 7.5572 | 8.1316 |
| undershoot | mV | 68.984 | 95.462 | 94.588 | 92.979 | 68.363 | 97.853 | 71.63 |
| undershoot_stretch | mV | 68.984 | 95.462 | 94.588 | 92.979 | 68.363 | 97.853 | 71.63 |
| recovery | us | 0.02833 | 0.044348 | 0.044057 | 0.037374 | 0.024892 | 0.051976 | 0.032791 |
| psrr | dB | 52.946 | 51.855 | 51.867 | 53.914 | 55.248 | 49.543 | 50.598 |
| quiescent | uA | 235.22 to 240.48 | 375.76 to 375.98 | 385.2 to 389.4 | 428.9 to 429.2 | 257.99 to 258.05 | 337.24 to 341.47 | 206.15 to 211.43 |
| offset_read | mV | 0.048 to 1.019 | 0.005 to 1.179 | 0.021 to 1.156 | 0.085 to 1.288 | 0.007 to 1.114 | 0.037 to 1.019 | 0.007 to 0.922 |
| read_time | us | 4.919 to 4.925 | 5.099 to 5.109 | 5.053 to 5.061 | 4.851 to 4.863 | 4.661 to 4.673 | 5.275 to 5.281 | 5.167 to 5.175 |
| regulates_tt | V | 1.1997 to 1.1998 | 1.1998 | 1.1998 | 1.1998 | 1.1998 | 1.1999 | 1.1998 |
| regulates | V | 1.1997 to 1.1998 | 1.1998 | 1.1998 | 1.1998 | 1.1998 | 1.1999 | 1.1998 |
| startup | us | 0 | 0 | 0 to 0.003 | 0 | 0 to 0.22274 | 0 to 0.18149 | 0 |
| testmode_vout_low | V | 1.1967 | 1.1936 | 1.1954 | 1.1903 | 1.1968 | 1.1963 | 1.1951 |
| testmode_vout_high | V | 1.2219 | 1.2303 | 1.2261 | 1.2461 | 1.2375 | 1.2147 | 1.2171 |
| no_vcore_vout_low | V | 1.1998 | 1.1998 | 1.1998 | 1.1998 | 1.1998 | 1.1999 | 1.1998 |
| no_vcore_vout_high | V | 1.1998 | 1.1998 | 1.1998 | 1.1998 | 1.1998 | 1.1999 | 1.1998 |
| startup_peak | V | 1.1998 to 1.216 | 1.1998 to 1.2018 | 1.1999 to 1.2279 | 1.1998 to 1.2014 | 1.1998 to 1.2121 | 1.1999 to 1.2761 | 1.1998 to 1.2183 |
| reg_power_up_peak | V | 1.2037 | 1.2026 | 1.2032 | 1.2024 | 1.2026 | 1.2047 | 1.2041 |
| release_overshoot | mV | 59.638 | 82.251 | 80.452 | 78.444 | 58.746 | 84.662 | 62.973 |
| zero_tracking |  | 1.1574 to 1.1942 | 1.1413 to 1.1638 | 1.1293 to 1.1533 | 1.0935 to 1.1158 | 1.1394 to 1.1738 | 1.1364 to 1.1611 | 1.1561 to 1.1926 |
| phase_margin_testmode | deg | 92.978 to 95.552 | 92.265 to 96.478 | 92.611 to 96.869 | 90.011 to 94.838 | 90.117 to 93.136 | 95.124 to 98.895 | 95.458 to 97.681 |
| bias_current | uA | 12.479 | 19.45 | 20.042 | 22.185 | 13.316 | 17.635 | 11.136 |
| bias_start | us | 0.40421 | 0.15766 | 0.25232 | 0.26679 | 0.63537 | 0.28612 | 0.30393 |
| lshift_gap_in | ns | 2.4006 | 4.8406 | 3.8232 | 4.8575 | 3.0769 | 3.7174 | 2.3273 |
| lshift_gap_out | ns | 2.5912 | 5.1912 | 4.1223 | 5.2134 | 3.3046 | 3.9968 | 2.5071 |
| lshift_gap_in_weak_drive | ns | 2.4006 | 3.8247 | 3.8232 | 3.8264 | 2.4167 | 3.717 | 2.3293 |
| lshift_gap_out_weak_drive | ns | 2.5912 | 4.1213 | 4.1223 | 4.1285 | 2.6125 | 3.9998 | 2.5073 |
| lshift_no_vcore |  | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| lshift_quiescent | uA | 0.99407 | 0.31747 | 0.61412 | 0.30126 | 0.44928 | 0.55712 | 0.89016 |
| logic_reset_async | ns | 1.1467 | 1.1117 | 1.1117 | 1.1911 | 1.2209 | 1.1577 | 1.1615 |
