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

The crossings were run once on the schematic before the layouts, with every block
schematic and wire-load estimates (`make crossings-schematic`, revision 7982ec2). Its
per-corner tables were lost with the machine that made them; what was recorded of it:
every row was met except that ac and psrr failed their operating point in one run at fs,
-40 C (fixed by rshunt = 1e10, see doc/design-notes.md) and quiescent current exceeded
350 uA at the hot crossings (judged at typical alone). The worst undershoot was 98.0 mV
at ff_hot_slowrc, the lowest test-mode output 1.184 V, and the power-up peak 1.304 V at
sf, 125 C, 3.6 V (1 us ramp, 1.2 kOhm).
