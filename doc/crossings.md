# polrail crossings

The signed corners of signoff/polrail.toml are tt, ss at -40 C and 125 C (3.0 V), ff at
125 C and -40 C (3.6 V). The crossings below are the
other combinations that the specification's ranges allow: ss cold at 3.6 V, ff at 3.0 V
and cold, sf and fs at both temperature ends and both supplies, and slow transistors with
fast passives against fast transistors with slow passives. They are defined in
bench/crossing_corners.toml and run outside CI by `make crossings`:

    signoff sim bench/crossings.toml dc ac step psrr reg startup testmode bias lshift cosim por line --corner CROSSINGS -j 8 --out build/crossings
    signoff sim bench/crossings_ea.toml ea_block --corner CROSSINGS -j 8 --out build/crossings-ea
    signoff sim bench/crossings_comp.toml comp_block --corner CROSSINGS -j 8 --out build/crossings-comp

The figures below predate the 0.90 V range (the second divider tap and its switches, the
range channel, the switched nulling resistor and the replica on b6) and were not run
again after it, so no crossing holds a 0.90 V row yet. The 0.90 V range's own figures at
the signed corners are in the README and the datasheet. doc/compare-rc.md runs ac and step
at twelve of these crossings on the schematic of the present circuit.

dc and testmode run their rows' 20 fixed mismatch seeds at every crossing, so accuracy and
offset_read are judged over mismatch there too. The tables were written from each run's
spec/values.csv by bench/crossings_table.tcl; each cell is the least and greatest value at
that corner over loads, supplies, ramps and samples. "met on the schematic" is signoff's
word for a bench in which some cells have no layout; ea, bias and comp are extracted in
every one of these runs.

## Extracted core

The whole-circuit run was made on revision 8e2d72c, whose circuits and benches are those of
the whole run that the README names (90afb26 changed only the model), with `make crossings
JOBS=6` (73 minutes, 354 core-minutes, with other work on the machine). The block benches
ran in the same make. It follows the pull-up bias change of the line-transient repair and
the power-on reset, so the por and line benches run at every crossing too.

| finding | figure | what was done |
|---|---|---|
| quiescent current at hot crossings | up to 470.04 uA at ss_hot_fastrc | the specification bounds quiescent current at typical alone (315.2 uA); printed, not judged |
| undershoot, worst crossing | 98.04 mV at ff_hot_slowrc | met (limit 120); the 90 mV stretch is missed at 7 of 15 |
| test-mode output, lowest | 1.1899 V at ss_hot_fastrc | met (limit 1.176) |
| line transient, widest | 1.1953 to 1.2059 V at ss_cold_3v6 and ff_cold_slowrc | met (1.176 to 1.224 V) |
| power-up with rst_n high, lowest output | 1.1943 V at fs_cold_3v0 | met (limit 1.176) |
| comp block row | nulling_resistance 20.34 to 24.32 kOhm | met (10 to 30 kOhm). The bench now holds n1 with a diode copy of xm7 at its loop current; held at 0.8 V it read 44.79 kOhm at ff_cold_slowrc on revision 4a7b7d7 |
| power-up peak | at most 1.2058 V (sf, 125 C, 3.6 V) | met (limit 1.32); it was 1.3092 V there before the pull-up bias change |

Every other row is met at every crossing.

### signoff's summary of the whole-circuit run

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output voltage, untrimmed, mean +/- 3 sigma of mismatch, VIN 3.0 and 3.6 V, 1 and 10 mA | at least 1.176, at most 1.224 | 1.2105 | V | ff_hot_slowrc iload=1m vdd=3.6, 3sigma of 20 samples | 1.1902 | 1.2105 | met on the schematic |
| Regulation-loop phase margin at 1 mA and 10 mA | at least 55 | 106.03 | deg | ff_hot_3v0 iload=1m | 106.03 | 112.97 | met on the schematic |
| Regulation-loop phase margin, stretch goal | at least 65 | 106.03 | deg | ff_hot_3v0 iload=1m | 106.03 | 112.97 | met on the schematic (stretch) |
| Regulation-loop unity-gain frequency at 10 mA | at least 5 | 7.7675 | MHz | ff_hot_slowrc iload=10m | 7.7675 | 11.248 | met on the schematic |
| Undershoot on a 1 to 10 mA load step with 10 ns edges | at most 120 | 98.044 | mV | ff_hot_slowrc | 69.111 | 98.044 | met on the schematic |
| Undershoot on the 1 to 10 mA step, stretch goal | at most 90 | 98.044 | mV | ff_hot_slowrc | 69.111 | 98.044 | missed on the schematic (stretch) |
| Time from the start of the step until the output stays within 10 mV of its final value | at most 1 | 0.0575 | us | ff_hot_slowrc | 0.0285 | 0.0575 | met on the schematic |
| Supply rejection at 100 kHz, 10 mA | at least 30 | 59.274 | dB | ff_hot_slowrc iload=10m | 59.274 | 64.718 | met on the schematic |
| Input current less the load current, at 1 and 10 mA | at most 350 | 470.04 | uA | ss_hot_fastrc iload=1m | 228.83 | 470.04 | missed on the schematic |
| Test-mode offset times the divider ratio, less the closed-loop output error at 1 mA | at most 4 | 1.428 | mV | ff_hot_3v0 sample 17 | 0.001 | 1.428 | met on the schematic |
| Screen time: first key clock to a sense reading settled within 0.2 mV | at most 1000 | 5.281 | us | ff_hot_slowrc sample 4 | 4.643 | 5.281 | met on the schematic |
| Whole circuit with its logic: output at 1 and 10 mA after power-up, typical corner | at least 1.176, at most 1.224 | 1.1997 | V | ff_cold_3v0 | 1.1997 | 1.2 | met on the schematic |
| Whole circuit with its logic: output at 1 and 10 mA after power-up | at least 1.176, at most 1.224 | 1.1997 | V | ff_cold_3v0 | 1.1997 | 1.2 | met on the schematic |
| Time after VIN settles until the output stays within 2% of 1.20 V, 1 us and 200 us ramps | at most 50 | 0.34173 | us | ss_cold_3v6 tramp=1u | 0 | 0.34173 | met on the schematic |
| Lowest output through test-mode entry, read, and exit by a reset with tck held, at 1 mA | at least 1.176 | 1.1899 | V | ss_hot_fastrc | 1.1899 | 1.1972 | met on the schematic |
| Highest output through test-mode entry, read, and exit by a reset with tck held, at 1 mA | at most 1.32 | 1.2474 | V | ss_hot_fastrc | 1.2152 | 1.2474 | met on the schematic |
| Lowest output after the vin ramp with vcore absent, level-shifter latch pushed to either state | at least 1.176 | 1.1997 | V | ff_cold_3v0 | 1.1997 | 1.2 | met on the schematic |
| Highest output after the vin ramp with vcore absent, level-shifter latch pushed to either state | at most 1.32 | 1.2 | V | sf_hot_3v6 | 1.1997 | 1.2 | met on the schematic |
| Highest output after a vin ramp of 1, 10 or 200 us, into 120 Ohm (10 mA) or 1.2 kOhm (1 mA) | at most 1.32 | 1.2058 | V | sf_hot_3v6 rload=1.2k tramp=1u | 1.1997 | 1.2058 | met on the schematic |
| Highest output of the whole circuit with its logic through power-up, vcore late, 1 mA | at most 1.32 | 1.2025 | V | ff_cold_slowrc | 1.2004 | 1.2025 | met on the schematic |
| Output above its settled 10 mA level on the 10 to 1 mA release with a 10 ns edge | at most 120 | 85.863 | mV | ff_hot_slowrc | 58.842 | 85.863 | met on the schematic |
| Lowest output while vin falls from 3.6 to 3.0 V in 1 us and rises back in 1 us | at least 1.176 | 1.1953 | V | ff_cold_slowrc iload=10m | 1.1953 | 1.1967 | met on the schematic |
| Highest output while vin falls from 3.6 to 3.0 V in 1 us and rises back in 1 us | at most 1.224 | 1.2059 | V | ff_cold_slowrc iload=1m | 1.2027 | 1.2059 | met on the schematic |
| Nulling-resistor zero over loop unity-gain frequency, from node voltages, at 1 and 10 mA | at least 0.96, at most 1.44 | 1.042 |  | sf_hot_3v6 iload=1m | 1.042 | 1.1647 | met on the schematic |
| Loop phase margin in test mode (beta = 1) at 1 mA and 10 mA | at least 45 | 87.97 | deg | ff_hot_3v0 iload=1m | 87.97 | 97.912 | met on the schematic |
| Bias block supply current, start-up leg included | at most 25 | 22.151 | uA | ss_hot_fastrc | 11.097 | 22.151 | met |
| Bias core start-up after a 1 us vin ramp | at most 10 | 0.55028 | us | ss_cold_fastrc | 0.13534 | 0.55028 | met |
| Break-before-make on entering test mode | at least 1 | 2.3277 | ns | ff_cold_slowrc | 2.3277 | 4.8605 | met on the schematic |
| Break-before-make on leaving test mode | at least 1 | 2.507 | ns | ff_cold_slowrc | 2.507 | 5.2134 | met on the schematic |
| Break-before-make on entering test mode at vin 3.6 V and vcore 1.08 V | at least 1 | 2.0774 | ns | ff_cold_3v0 | 2.0774 | 3.8274 | met on the schematic |
| Break-before-make on leaving test mode at vin 3.6 V and vcore 1.08 V | at least 1 | 2.2497 | ns | ff_cold_3v0 | 2.2497 | 4.1285 | met on the schematic |
| Switches held in normal mode with vcore absent, from either latch state (1 = held) | at least 1 | 1 |  | ss_cold_3v6 | 1 | 1 | met on the schematic |
| Level shifter and vcore detector current from vin | at most 2 | 1.0919 | uA | sf_cold_3v6 | 0.27315 | 1.0919 | met on the schematic |
| Test-mode logic in the analog run: rst_n falling to tm low, tck held | at most 50 | 1.201 | ns | ss_cold_3v6 | 1.0917 | 1.201 | met |
| Lowest output after power-up with rst_n high from t = 0 and the logic's flops started holding a full key or clear, vin first or vcore first, force pad unbonded, 1 mA | at least 1.176 | 1.1943 | V | fs_cold_3v0 start=0 vcore_first=1 | 1.1943 | 1.2 | met on the schematic |
| Highest output through power-up with rst_n high from t = 0 and the logic's flops started holding a full key or clear, vin first or vcore first, force pad unbonded, 1 mA | at most 1.32 | 1.2025 | V | ff_cold_slowrc start=0 vcore_first=0 | 1.2004 | 1.2025 | met on the schematic |
| Switches held in normal mode after power-up with rst_n high from t = 0, from either start of the logic's flops, vin first or vcore first (1 = held) | at least 1 | 1 |  | ss_cold_3v6 start=0 vcore_first=0 | 1 | 1 | met on the schematic |
| Power-on reset held after vcore reaches 0.6 V, each read at 0.6 V as the logic's pins are, vin first or vcore first | at least 0.2 | 0.68223 | us | ff_hot_3v0 start=1 vcore_first=0 | 0.68223 | 2.3251 | met on the schematic |

### Whole-circuit rows a corner

| row | unit | ss_cold_3v6 | ff_hot_3v0 | ff_cold_3v0 | sf_cold_3v0 | sf_cold_3v6 | sf_hot_3v0 | sf_hot_3v6 | fs_cold_3v0 |
|---|---|---|---|---|---|---|---|---|---|
| accuracy | V | 1.1911 to 1.2097 | 1.1902 to 1.2102 | 1.1909 to 1.2095 | 1.1911 to 1.2095 | 1.1911 to 1.2095 | 1.1905 to 1.2103 | 1.1905 to 1.2103 | 1.1908 to 1.2097 |
| phase_margin | deg | 110.98 to 112.63 | 106.03 to 109.36 | 106.21 to 108.3 | 108.85 to 110.68 | 109.51 to 111.38 | 108.86 to 111.88 | 109.28 to 112.36 | 108.15 to 109.98 |
| phase_margin_stretch | deg | 110.98 to 112.63 | 106.03 to 109.36 | 106.21 to 108.3 | 108.85 to 110.68 | 109.51 to 111.38 | 108.86 to 111.88 | 109.28 to 112.36 | 108.15 to 109.98 |
| unity_gain | MHz | 8.2099 | 10.565 | 11.248 | 9.3846 | 9.7735 | 8.8721 | 9.1257 | 9.3572 |
| undershoot | mV | 72.773 | 93.401 | 69.111 | 71.954 | 70.477 | 97.669 | 96.208 | 71.661 |
| undershoot_stretch | mV | 72.773 | 93.401 | 69.111 | 71.954 | 70.477 | 97.669 | 96.208 | 71.661 |
| recovery | us | 0.0385 | 0.0385 | 0.0285 | 0.0335 | 0.0325 | 0.0505 | 0.0495 | 0.0335 |
| psrr | dB | 60.912 | 62.718 | 64.652 | 62.784 | 62.717 | 60.741 | 60.545 | 62.834 |
| quiescent | uA | 232.11 to 237.36 | 458.17 to 458.4 | 277.04 to 277.08 | 243.68 to 243.72 | 255.03 to 260.28 | 404.1 to 404.33 | 416.59 to 420.77 | 249.24 to 249.27 |
| offset_read | mV | 0.01 to 1.041 | 0.116 to 1.428 | 0.013 to 1.207 | 0.034 to 1.161 | 0.025 to 1.142 | 0.026 to 1.264 | 0.011 to 1.227 | 0.023 to 1.14 |
| read_time | us | 5.177 to 5.183 | 4.809 to 4.817 | 4.643 to 4.649 | 4.953 to 4.959 | 4.925 to 4.931 | 5.113 to 5.121 | 5.065 to 5.071 | 4.945 to 4.951 |
| regulates_tt | V | 1.1999 | 1.1997 | 1.1997 | 1.1998 | 1.1998 to 1.1999 | 1.1999 | 1.1999 to 1.2 | 1.1998 |
| regulates | V | 1.1999 | 1.1997 | 1.1997 | 1.1998 | 1.1998 to 1.1999 | 1.1999 | 1.1999 to 1.2 | 1.1998 |
| startup | us | 0 to 0.34173 | 0 to 0.034693 | 0 to 0.10595 | 0 to 0.20351 | 0 to 0.21929 | 0 to 0.1414 | 0 | 0 to 0.22389 |
| testmode_vout_low | V | 1.1956 | 1.1941 | 1.1968 | 1.1971 | 1.1962 | 1.1926 | 1.1962 | 1.1972 |
| testmode_vout_high | V | 1.2163 | 1.2435 | 1.2368 | 1.225 | 1.2231 | 1.2325 | 1.2278 | 1.2245 |
| no_vcore_vout_low | V | 1.1999 | 1.1997 | 1.1997 | 1.1998 | 1.1999 | 1.1999 | 1.2 | 1.1998 |
| no_vcore_vout_high | V | 1.1999 | 1.1997 | 1.1997 | 1.1998 | 1.1999 | 1.1999 | 1.2 | 1.1998 |
| startup_peak | V | 1.1999 to 1.2017 | 1.1997 to 1.2008 | 1.1997 to 1.2032 | 1.1998 to 1.2031 | 1.1999 to 1.2011 | 1.1999 to 1.2009 | 1.2 to 1.2058 | 1.1998 to 1.2009 |
| reg_power_up_peak | V | 1.2023 | 1.2009 | 1.2018 | 1.2004 | 1.2023 | 1.2011 | 1.2013 | 1.2004 |
| release_overshoot | mV | 65.697 | 78.687 | 58.842 | 63.794 | 61.594 | 84.535 | 82.567 | 63.135 |
| line_transient | V | 1.1953 | 1.1966 | 1.1966 | 1.196 | 1.196 | 1.196 to 1.1961 | 1.196 to 1.1961 | 1.1961 |
| line_transient_high | V | 1.2059 | 1.2027 | 1.2029 | 1.2043 | 1.2043 | 1.2035 | 1.2035 | 1.204 |
| zero_tracking |  | 1.0746 to 1.1061 | 1.1014 to 1.1207 | 1.1208 to 1.1537 | 1.0909 to 1.1228 | 1.0557 to 1.0879 | 1.065 to 1.0838 | 1.042 to 1.0616 | 1.1336 to 1.1647 |
| phase_margin_testmode | deg | 95.341 to 97.567 | 87.97 to 92.569 | 88.496 to 91.383 | 92.185 to 94.704 | 93.024 to 95.579 | 91.922 to 96.057 | 92.414 to 96.635 | 91.483 to 93.984 |
| bias_current | uA | 11.101 | 21.572 | 13.068 | 11.505 | 12.23 | 19.047 | 19.648 | 11.729 |
| bias_start | us | 0.40264 | 0.24477 | 0.39292 | 0.49529 | 0.23559 | 0.23594 | 0.274 | 0.51648 |
| lshift_gap_in | ns | 2.7156 | 4.1495 | 2.5988 | 2.938 | 2.3352 | 4.6755 | 3.7156 | 3.0467 |
| lshift_gap_out | ns | 2.9204 | 4.4653 | 2.7954 | 3.1491 | 2.5159 | 5.0074 | 3.9972 | 3.2689 |
| lshift_gap_in_weak_drive | ns | 2.7156 | 3.3147 | 2.0774 | 2.3345 | 2.3352 | 3.7168 | 3.7156 | 2.4012 |
| lshift_gap_out_weak_drive | ns | 2.9204 | 3.5857 | 2.2497 | 2.516 | 2.5159 | 3.9971 | 3.9972 | 2.5911 |
| lshift_no_vcore |  | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| lshift_quiescent | uA | 0.9538 | 0.27315 | 0.39281 | 0.539 | 1.0919 | 0.35487 | 0.67246 | 0.48109 |
| logic_reset_async | ns | 1.201 | 1.1377 | 1.1417 | 1.1772 | 1.1772 | 1.1485 | 1.1485 | 1.1268 |
| por_vout_low | V | 1.1978 to 1.1999 | 1.1975 to 1.1997 | 1.1988 to 1.1997 | 1.1945 to 1.1998 | 1.1971 to 1.1999 | 1.1973 to 1.1999 | 1.197 to 1.2 | 1.1943 to 1.1998 |
| por_vout_high | V | 1.2023 | 1.201 | 1.2017 | 1.2004 | 1.2023 | 1.2011 | 1.2013 | 1.2004 |
| por_switches_normal |  | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| por_hold | us | 2.1541 to 2.1562 | 0.68223 to 1.9138 | 0.69179 to 2.0636 | 1.5191 to 2.1886 | 1.8318 to 1.9741 | 1.182 to 1.9389 | 1.403 to 1.7532 | 1.2389 to 2.1658 |

| row | unit | fs_cold_3v6 | fs_hot_3v0 | fs_hot_3v6 | ss_hot_fastrc | ss_cold_fastrc | ff_hot_slowrc | ff_cold_slowrc |
|---|---|---|---|---|---|---|---|---|
| accuracy | V | 1.1908 to 1.2097 | 1.1902 to 1.2105 | 1.1902 to 1.2105 | 1.1904 to 1.2102 | 1.1911 to 1.2095 | 1.1902 to 1.2105 | 1.1908 to 1.2097 |
| phase_margin | deg | 108.8 to 110.68 | 108.04 to 111.05 | 108.46 to 111.54 | 106.73 to 110.08 | 106.71 to 108.79 | 110.17 to 112.97 | 110.59 to 112.26 |
| phase_margin_stretch | deg | 108.8 to 110.68 | 108.04 to 111.05 | 108.46 to 111.54 | 106.73 to 110.08 | 106.71 to 108.79 | 110.17 to 112.97 | 110.59 to 112.26 |
| unity_gain | MHz | 9.7286 | 8.8279 | 9.0681 | 10.532 | 11.082 | 7.7675 | 8.3783 |
| undershoot | mV | 70.222 | 96.654 | 95.141 | 94.434 | 69.69 | 98.044 | 71.72 |
| undershoot_stretch | mV | 70.222 | 96.654 | 95.141 | 94.434 | 69.69 | 98.044 | 71.72 |
| recovery | us | 0.0325 | 0.0495 | 0.0485 | 0.0415 | 0.0295 | 0.0575 | 0.0365 |
| psrr | dB | 62.8 | 61.304 | 61.139 | 62.761 | 64.718 | 59.274 | 61.008 |
| quiescent | uA | 260.59 to 265.85 | 412.51 to 412.73 | 424.89 to 429.08 | 469.73 to 470.04 | 283.02 to 283.09 | 372.5 to 376.73 | 228.83 to 234.1 |
| offset_read | mV | 0.011 to 1.129 | 0.065 to 1.296 | 0.03 to 1.261 | 0.126 to 1.419 | 0.016 to 1.238 | 0.001 to 1.091 | 0.011 to 1.005 |
| read_time | us | 4.919 to 4.927 | 5.101 to 5.109 | 5.055 to 5.061 | 4.853 to 4.865 | 4.665 to 4.673 | 5.277 to 5.281 | 5.167 to 5.175 |
| regulates_tt | V | 1.1998 | 1.1998 | 1.1999 | 1.1998 | 1.1998 | 1.1999 | 1.1998 |
| regulates | V | 1.1998 | 1.1998 | 1.1999 | 1.1998 | 1.1998 | 1.1999 | 1.1998 |
| startup | us | 0 to 0.20467 | 0 to 0.17326 | 0 | 0 to 0.16095 | 0 to 0.23568 | 0 | 0 to 0.27113 |
| testmode_vout_low | V | 1.1966 | 1.1934 | 1.1955 | 1.1899 | 1.1969 | 1.1965 | 1.1949 |
| testmode_vout_high | V | 1.2226 | 1.2312 | 1.2268 | 1.2474 | 1.2388 | 1.2152 | 1.2173 |
| no_vcore_vout_low | V | 1.1998 | 1.1998 | 1.1999 | 1.1998 | 1.1998 | 1.1999 | 1.1998 |
| no_vcore_vout_high | V | 1.1998 | 1.1998 | 1.1999 | 1.1998 | 1.1998 | 1.1999 | 1.1998 |
| startup_peak | V | 1.1998 to 1.2011 | 1.1998 to 1.2008 | 1.1999 to 1.2018 | 1.1998 to 1.2009 | 1.1998 to 1.2008 | 1.1999 to 1.2052 | 1.1998 to 1.2013 |
| reg_power_up_peak | V | 1.2023 | 1.2009 | 1.2012 | 1.2009 | 1.2004 | 1.2014 | 1.2025 |
| release_overshoot | mV | 60.965 | 83.786 | 81.844 | 79.878 | 59.964 | 85.863 | 64.291 |
| line_transient | V | 1.1961 | 1.1961 | 1.1961 | 1.1967 | 1.1967 | 1.1953 to 1.1954 | 1.1953 |
| line_transient_high | V | 1.204 | 1.2033 to 1.2034 | 1.2033 to 1.2034 | 1.2028 to 1.2029 | 1.203 to 1.2031 | 1.2043 to 1.2044 | 1.2059 |
| zero_tracking |  | 1.0983 to 1.1301 | 1.1102 to 1.128 | 1.0868 to 1.1059 | 1.0685 to 1.0872 | 1.1065 to 1.1376 | 1.0849 to 1.1039 | 1.0844 to 1.1175 |
| phase_margin_testmode | deg | 92.339 to 94.868 | 91.107 to 95.2 | 91.626 to 95.789 | 88.803 to 93.441 | 89.094 to 91.996 | 94.164 to 97.912 | 94.909 to 97.134 |
| bias_current | uA | 12.437 | 19.418 | 20.004 | 22.151 | 13.28 | 17.598 | 11.097 |
| bias_start | us | 0.28859 | 0.21092 | 0.26701 | 0.13534 | 0.55028 | 0.29475 | 0.22087 |
| lshift_gap_in | ns | 2.4011 | 4.8419 | 3.8248 | 4.8605 | 3.0783 | 3.7188 | 2.3277 |
| lshift_gap_out | ns | 2.5912 | 5.1912 | 4.1223 | 5.2134 | 3.3044 | 3.9968 | 2.507 |
| lshift_gap_in_weak_drive | ns | 2.4011 | 3.8259 | 3.8248 | 3.8274 | 2.4172 | 3.717 | 2.3296 |
| lshift_gap_out_weak_drive | ns | 2.5912 | 4.1213 | 4.1223 | 4.1285 | 2.6122 | 3.9998 | 2.5071 |
| lshift_no_vcore |  | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| lshift_quiescent | uA | 0.99911 | 0.3216 | 0.61909 | 0.30542 | 0.45348 | 0.56218 | 0.8952 |
| logic_reset_async | ns | 1.1268 | 1.0917 | 1.0917 | 1.1712 | 1.201 | 1.1377 | 1.1417 |
| por_vout_low | V | 1.1972 to 1.1998 | 1.1972 to 1.1998 | 1.1969 to 1.1999 | 1.1976 to 1.1998 | 1.1947 to 1.1998 | 1.1965 to 1.1999 | 1.1968 to 1.1998 |
| por_vout_high | V | 1.2022 to 1.2023 | 1.2009 | 1.2012 | 1.2009 | 1.2004 | 1.2014 | 1.2025 |
| por_switches_normal |  | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| por_hold | us | 1.4745 to 1.9353 | 1.0263 to 1.9204 | 1.2069 to 1.7315 | 1.1958 to 2.0304 | 1.5863 to 2.3251 | 0.82178 to 1.7439 | 0.82305 to 1.8689 |

### Block benches

`signoff sim bench/crossings_ea.toml ea_block` and `signoff sim bench/crossings_comp.toml
comp_block` at the same crossings:

| row | unit | ss_cold_3v6 | ff_hot_3v0 | ff_cold_3v0 | sf_cold_3v0 | sf_cold_3v6 | sf_hot_3v0 | sf_hot_3v6 | fs_cold_3v0 |
|---|---|---|---|---|---|---|---|---|---|
| ea_offset | mV | 0.0854 | 0.1636 | 0.0041 | 0.0609 | 0.0635 | 0.2534 | 0.2604 | 0.0266 |

| row | unit | fs_cold_3v6 | fs_hot_3v0 | fs_hot_3v6 | ss_hot_fastrc | ss_cold_fastrc | ff_hot_slowrc | ff_cold_slowrc |
|---|---|---|---|---|---|---|---|---|
| ea_offset | mV | 0.0292 | 0.1858 | 0.1911 | 0.2541 | 0.0707 | 0.1841 | 0.019 |

| row | unit | ss_cold_3v6 | ff_hot_3v0 | ff_cold_3v0 | sf_cold_3v0 | sf_cold_3v6 | sf_hot_3v0 | sf_hot_3v6 | fs_cold_3v0 |
|---|---|---|---|---|---|---|---|---|---|
| nulling_resistance | kOhm | 23.856 | 21.456 | 20.336 | 22.699 | 22.262 | 23.854 | 23.55 | 21.963 |

| row | unit | fs_cold_3v6 | fs_hot_3v0 | fs_hot_3v6 | ss_hot_fastrc | ss_cold_fastrc | ff_hot_slowrc | ff_cold_slowrc |
|---|---|---|---|---|---|---|---|---|
| nulling_resistance | kOhm | 21.549 | 23.056 | 22.773 | 22.142 | 20.867 | 24.316 | 23.199 |

## Schematic

The same crossings were run with every block schematic and wire-load estimates on
revision 8085dca (`make crossings-schematic`, about 20 minutes on 8 cores). That revision
predates the pull-up bias change, the power-on reset and the line bench, and the schematic
run was not made again:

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
