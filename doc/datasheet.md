# polrail: 1.20 V and 0.90 V capless regulator for IHP SG13G2

Written by doc/datasheet.tcl from build/signoff/polrail/spec/values.csv and build/signoff/polrail/report.json. Edit the script or rerun it, not this file.

polrail is a point-of-load linear regulator for the IHP SG13G2 process. It takes 3.0 to 3.6 V at vin and delivers 1.20 V at vout, or 0.90 V when the chip's logic selects the low range, for a load of 1 to 10 mA. It needs no external capacitor: 50 pF of MIM capacitance on chip holds the output. An NMOS source follower carries the load current, and a two-stage Miller amplifier drives its gate so that vout is twice vref (1.5 times in the 0.90 V range). The amplifier is lead-compensated by a triode MOS nulling resistor whose gate is biased from a replica of the second stage, so the compensation zero follows the loop's unity-gain frequency over process and temperature.

A keyed test mode turns the loop into a unity-gain buffer of the voltage at force. A tester then reads the amplifier's offset at sense, and with it the die's output error, in a few microseconds with 10 pF at sense.

## Pins

| Pin | Type | Domain | Function |
|---|---|---|---|
| vin | supply | vin | Input supply, 3.0 to 3.6 V |
| vss | ground | - | Ground of the regulator and its logic |
| vcore | supply | vcore | 1.2 V core supply of the test-mode logic. The level shifter holds normal mode while it is absent |
| vout | output | vin | Regulated output, 1.20 V or 0.90 V, 1 to 10 mA |
| vref | input | vin | 0.6 V reference, filtered on chip. vout is twice vref, or 1.5 times in the 0.90 V range |
| force | test input | vin | In test mode, the amplifier's + input in place of vref. Drive the range's output voltage (1.20 or 0.90 V) from 1 kOhm or less |
| sense | test output | vin | In test mode, vout through 40 kOhm on chip. Read it with a tester input of at least 100 MOhm: a resistance R at sense lowers the reading by about vout x 40 kOhm / R, and the prediction doubles that (1.5 times in the 0.90 V range) |
| tm | input | vcore | Test-mode request from the logic, active high |
| tm_b | input | vcore | Complement of tm |
| vsel | input | vcore | Range select from the chip's logic: high selects 0.90 V. The level shifter holds the 1.20 V range while vcore is absent |
| vsel_b | input | vcore | Complement of vsel |
| tck | logic input | vcore | Key clock, 10 MHz, rising edge |
| tdi | logic input | vcore | Key data, most significant bit first |
| por_n | output | vcore | Power-on reset of the logic, active low: low while vin is absent or vcore is below the detector's trip point, released 0.8 to 2.4 us after vcore reaches 0.6 V with vin present (por bench). With vcore first that can be before vin reaches 3.0 V: por_n is the logic's reset, not a supply-good signal. Wire it to the logic's por_n |
| rst_n | logic input | vcore | Asynchronous reset of the logic, active low. It ends test mode. It may be tied high: por_n resets the logic at every power-up |

## Operation

In normal mode the divider closes the loop and vout settles at twice vref. On a load step the 50 pF on chip carries the output until the loop responds. The second stage's pull-up and an extra pull-down branch are coupled to vout, so they answer a droop or a rise at once, ahead of the first stage.

At power-up a soft start holds the amplifier's target at zero until the bias core runs and then ramps it, so the loop stays out of dropout while vin rises. While vcore is absent the level shifter holds every switch in normal mode, so the regulator runs without its logic. The same vcore-good detector drives por_n, which holds the logic in reset while vin is absent or vcore is low, so test mode cannot start at power-up whatever rst_n and the flops' first state. The integrator wires por_n to the logic and need do nothing else, and rst_n may be left tied high.

vsel selects the output range. Transmission gates connect either the string's midpoint (1.20 V) or its second tap, 4 of 12 segments below vout (0.90 V), to the amplifier's - input. The gates carry no string current, so they add no DC error. In the 0.90 V range the feedback factor is 2/3 instead of 1/2, so the loop's unity-gain frequency rises by 4/3, and the compensation block lowers its nulling resistance to 3/4 to hold the zero at the same fraction of it. The range can change while the regulator runs (range rows). A follower cannot sink current, so on a change down the load current alone discharges the output, about 20 mV/ns at 1 mA. While vcore is absent the range channel holds the 1.20 V range. With vsel high and vcore later than vin, vout therefore rises to 1.20 V first and changes down to 0.90 V once vcore is good (reg_power_up_peak_0v90). A load that must never see 1.20 V needs vcore up before vin.

The logic (rtl/polrail_tm.sv) is reset by rst_n and by por_n together. It enters test mode when the first 16 bits on tdi after both resets rise equal the key 16'hB4E1, sampled on rising edges of tck. tm rises on the 16th edge. A wrong bit locks the logic out until the next reset, and clocks after the 16th change nothing. Asserting rst_n ends test mode at once.

In test mode the level shifter opens the divider and the reference path and then closes the test switches, break before make. fb follows vout, force drives the amplifier's + input, and sense is connected to vout. The offset is v(sense) - v(force), and the normal-mode output error is predicted as twice that offset. In the 0.90 V range the tester forces 0.90 V and the prediction is 1.5 times the offset.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vin | 3.0 | 3.3 | 3.6 | V |
| vcore | 1.08 | 1.2 | 1.32 | V |
| load current | 1 | - | 10 | mA |
| vref | - | 0.6 | - | V |
| temperature | -40 | 27 | 125 | deg C |
| tck frequency | - | 10 | - | MHz |

res, cap and hbt name the kit's corners of resistors, MIM capacitors and bipolar devices. Each row is judged at the corners in its Corners column, taken from the configuration, where all means every corner below.

| Corner | Process | vin | vcore | Temperature (deg C) | res, cap, hbt |
|---|---|---|---|---|---|
| tt | tt | 3.3 | 1.2 | 27 | typ, typ, typ |
| ss_cold | ss | 3.0 | 1.08 | -40 | wcs, wcs, wcs |
| ss_hot | ss | 3.0 | 1.08 | 125 | wcs, wcs, wcs |
| ff_hot | ff | 3.6 | 1.32 | 125 | bcs, bcs, bcs |
| ff_cold | ff | 3.6 | 1.32 | -40 | bcs, bcs, bcs |

## Electrical characteristics

All figures come from one run of `signoff run signoff/polrail.toml` (signoff 1.6c), whose verdict was SIGNOFF OPEN. Its 50 input files match the files now in the tree.

Min and max are taken over every corner, condition and mismatch sample of the row, and typ over those at tt.

Extracted means that bias, ea and comp were simulated from their layouts (Magic, wiring capacitance), and pass, divider, tgate and lshift from their schematics. signoff's own table calls these rows schematic, because not every cell has a layout. Schematic means that every cell was simulated from its schematic.

| Row | Parameter | Min | Typ | Max | Unit | Limit | Corners | Worst at | Netlist | Bench | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|
| accuracy | Output voltage, untrimmed, mean +/- 3 sigma of mismatch, VIN 3.0 and 3.6 V, 1 and 10 mA | 1.1903 | 1.1904 to 1.2077 | 1.208 | V | at least 1.176, at most 1.224 | tt, ss_cold, ss_hot, ff_hot, ff_cold | ff_hot iload=10m vdd=3.0, 3sigma of 20 samples | extracted | dc | met |
| phase_margin | Regulation-loop phase margin at 1 mA and 10 mA | 91.982 | 95.715 to 97.526 | 99.015 | deg | at least 55 | all | ff_hot iload=1m | extracted | ac | met |
| phase_margin_stretch | Regulation-loop phase margin, stretch goal | 91.982 | 95.715 to 97.526 | 99.015 | deg | at least 65 | all | ff_hot iload=1m | extracted | ac | met (stretch) |
| unity_gain | Regulation-loop unity-gain frequency at 10 mA | 6.6119 | 8.2667 | 10.211 | MHz | at least 5 | all | ss_hot iload=10m | extracted | ac | met |
| undershoot | Undershoot on a 1 to 10 mA load step with 10 ns edges | 54.511 | 64.104 | 82.205 | mV | at most 120 | all | ss_hot | extracted | step | met |
| undershoot_stretch | Undershoot on the 1 to 10 mA step, stretch goal | 54.511 | 64.104 | 82.205 | mV | at most 90 | all | ss_hot | extracted | step | met (stretch) |
| recovery | Time from the start of the step until the output stays within 10 mV of its final value | 0.0295 | 0.0425 | 0.0635 | us | at most 1 | all | ss_hot | extracted | step | met |
| psrr | Supply rejection at 100 kHz, 10 mA | 60.273 | 60.69 | 61.42 | dB | at least 30 | all | ss_cold iload=10m | extracted | psrr | met |
| quiescent | Input current less the load current, at 1 and 10 mA | 315.25 | 315.25 to 315.58 | 315.58 | uA | at most 350 | tt | tt iload=1m | extracted | dc | met |
| offset_read | Test-mode offset times the divider ratio, less the closed-loop output error at 1 mA, with 10 pF at sense | 0.007 | 0.012 to 0.636 | 0.802 | mV | at most 4 | tt, ss_cold, ss_hot, ff_hot, ff_cold | ff_hot sample 19 | extracted | testmode | met |
| read_time | Screen time: first key clock to a sense reading settled within 0.2 mV, with 10 pF at sense | 4.6024 | 4.9722 to 4.9741 | 5.3273 | us | at most 1000 | tt, ss_cold, ss_hot, ff_hot, ff_cold | ss_hot sample 6 | extracted | testmode | met |
| regulates_tt | Whole circuit with its logic: output at 1 and 10 mA after power-up, typical corner | 1.1998 | 1.1998 | 1.1998 | V | at least 1.176, at most 1.224 | tt | tt | extracted | reg | met |
| regulates | Whole circuit with its logic: output at 1 and 10 mA after power-up | 1.1997 | 1.1998 | 1.2 | V | at least 1.176, at most 1.224 | all | ff_cold | extracted | reg | met |
| startup | Time after VIN settles until the output stays within 2% of 1.20 V, 1 us and 200 us ramps | 0 | 0 to 0.51911 | 0.95908 | us | at most 50 | all | ss_cold tramp=1u | extracted | startup | met |
| testmode_vout_low | Lowest output through test-mode entry, read, and exit by a reset with tck held, at 1 mA | 1.1937 | 1.1964 | 1.1964 | V | at least 1.176 | all | ss_hot | extracted | testmode | met |
| testmode_vout_high | Highest output through test-mode entry, read, and exit by a reset with tck held, at 1 mA | 1.212 | 1.2159 | 1.2288 | V | at most 1.32 | all | ff_hot | extracted | testmode | met |
| no_vcore_vout_low | Lowest output after the vin ramp with vcore absent, level-shifter latch pushed to either state | 1.1997 | 1.1998 | 1.2 | V | at least 1.176 | all | ff_cold | extracted | reg | met |
| no_vcore_vout_high | Highest output after the vin ramp with vcore absent, level-shifter latch pushed to either state | 1.1997 | 1.1998 | 1.2 | V | at most 1.32 | all | ss_hot | extracted | reg | met |
| startup_peak | Highest output after a vin ramp of 1, 10 or 200 us, into the deck's 120 Ohm (10 mA) | 1.1997 | 1.1998 to 1.2001 | 1.2007 | V | at most 1.32 | all | ff_cold tramp=1u | extracted | startup | met |
| startup_peak_light | Highest output after a vin ramp of 1, 10 or 200 us, into 1.2 kOhm (1 mA) | 1.1997 | 1.1999 to 1.2001 | 1.2011 | V | at most 1.32 | all | ff_cold rload=1.2k tramp=1u | extracted | startup | met |
| reg_power_up_peak | Highest output of the whole circuit with its logic through power-up, vcore late, 1 mA | 1.1999 | 1.2001 | 1.2004 | V | at most 1.32 | all | ss_hot | extracted | reg | met |
| release_overshoot | Output above its settled 10 mA level on the 10 to 1 mA release with a 10 ns edge | 52.502 | 63.028 | 80.611 | mV | at most 120 | all | ss_hot | extracted | step | met |
| line_transient | Lowest output while vin falls from 3.6 to 3.0 V in 1 us and rises back in 1 us | 1.1968 | 1.197 to 1.1971 | 1.1974 | V | at least 1.176 | all | ss_cold iload=1m | extracted | line | met |
| line_transient_high | Highest output while vin falls from 3.6 to 3.0 V in 1 us and rises back in 1 us | 1.2021 | 1.2025 to 1.2026 | 1.2032 | V | at most 1.224 | all | ss_hot iload=1m | extracted | line | met |
| line_transient_fast | Lowest output while vin falls from 3.6 to 3.0 V in 100 ns and rises back in 100 ns | 1.1654 | 1.1678 to 1.1679 | 1.1751 | V | at least 1.176 | all | ss_hot iload=10m tedge=100n | extracted | line | not met, pending |
| line_transient_fast_high | Highest output while vin falls from 3.6 to 3.0 V in 100 ns and rises back in 100 ns | 1.2217 | 1.2221 to 1.2229 | 1.2243 | V | at most 1.224 | all | ff_hot iload=1m tedge=100n | extracted | line | not met, pending |
| zero_tracking | Nulling-resistor zero over loop unity-gain frequency, from node voltages, at 1 and 10 mA | 1.1935 | 1.2073 to 1.2205 | 1.2687 |  | at least 0.96, at most 1.44 | all | ff_cold iload=10m | extracted | ac | met |
| phase_margin_testmode | Loop phase margin in test mode (beta = 1) at 1 mA and 10 mA | 76.268 | 80.68 to 83.027 | 85.388 | deg | at least 45 | all | ff_hot iload=1m | extracted | ac | met |
| bias_current | Bias block supply current, start-up leg included | 10.451 | 14.849 | 22.235 | uA | at most 25 | all | ff_hot | extracted | bias | met |
| bias_start | Bias core start-up after a 1 us vin ramp | 0.19216 | 0.23333 | 0.62076 | us | at most 10 | all | ss_cold | extracted | bias | met |
| lshift_gap_in | Break-before-make on entering test mode | 2.0777 | 3.2404 | 5.4703 | ns | at least 1 | all | ff_cold | schematic | lshift | met |
| lshift_gap_out | Break-before-make on leaving test mode | 2.2503 | 3.4759 | 5.841 | ns | at least 1 | all | ff_cold | schematic | lshift | met |
| lshift_gap_in_weak_drive | Break-before-make on entering test mode at vin 3.6 V and vcore 1.08 V | 2.0799 | 2.9003 | 4.3029 | ns | at least 1 | all | ff_cold | schematic | lshift | met |
| lshift_gap_out_weak_drive | Break-before-make on leaving test mode at vin 3.6 V and vcore 1.08 V | 2.2515 | 3.1235 | 4.6172 | ns | at least 1 | all | ff_cold | schematic | lshift | met |
| lshift_no_vcore | Switches held in normal mode with vcore absent, from either latch state (1 = held) | 1 | 1 | 1 |  | at least 1 | all | tt | schematic | lshift | met |
| lshift_quiescent | Level shifter and vcore detector current from vin | 0.31543 | 0.54253 | 0.90709 | uA | at most 2 | all | ff_cold | schematic | lshift | met |
| logic_reset_async | Test-mode logic in the analog run: rst_n falling to tm low, tck held | 1.1377 | 1.1505 | 1.201 | ns | at most 50 | all | ss_cold | schematic | cosim | met |
| por_vout_low | Lowest output after power-up with rst_n high from t = 0 and the logic's flops started holding a full key or clear, vin first or vcore first, force pad unbonded, 1 mA | 1.1941 | 1.1968 to 1.1998 | 1.2 | V | at least 1.176 | all | ss_cold start=0 vcore_first=1 | extracted | por | met |
| por_vout_high | Highest output through power-up with rst_n high from t = 0 and the logic's flops started holding a full key or clear, vin first or vcore first, force pad unbonded, 1 mA | 1.1999 | 1.2001 | 1.2004 | V | at most 1.32 | all | ss_hot start=0 vcore_first=0 | extracted | por | met |
| por_switches_normal | Switches held in normal mode after power-up with rst_n high from t = 0, from either start of the logic's flops, vin first or vcore first (1 = held) | 1 | 1 | 1 |  | at least 1 | all | tt start=0 vcore_first=0 | extracted | por | met |
| por_hold | Power-on reset held after vcore reaches 0.6 V, each read at 0.6 V as the logic's pins are, vin first or vcore first | 0.76122 | 0.9955 to 1.9822 | 2.3891 | us | at least 0.2 | all | ff_hot start=1 vcore_first=0 | extracted | por | met |
| accuracy_0v90 | Output voltage in the 0.90 V range, untrimmed, mean +/- 3 sigma of mismatch, VIN 3.0 and 3.6 V, 1 and 10 mA; read in the same run as accuracy, after the change to 0.90 V | 0.89269 | 0.89269 to 0.90608 | 0.90634 | V | at least 0.882, at most 0.918 | tt, ss_cold, ss_hot, ff_hot, ff_cold | tt iload=10m vdd=3.0, 3sigma of 20 samples | extracted | dc | met |
| phase_margin_0v90 | Regulation-loop phase margin in the 0.90 V range at 1 mA and 10 mA | 89.213 | 93.301 to 95.576 | 97.474 | deg | at least 55 | all | ff_hot iload=1m vsel=1 | extracted | ac | met |
| phase_margin_stretch_0v90 | Regulation-loop phase margin in the 0.90 V range, stretch goal | 89.213 | 93.301 to 95.576 | 97.474 | deg | at least 65 | all | ff_hot iload=1m vsel=1 | extracted | ac | met (stretch) |
| unity_gain_0v90 | Regulation-loop unity-gain frequency in the 0.90 V range at 10 mA | 8.1604 | 10.318 | 12.836 | MHz | at least 5 | all | ss_hot iload=10m vsel=1 | extracted | ac | met |
| zero_tracking_0v90 | Nulling-resistor zero over loop unity-gain frequency in the 0.90 V range, at 1 and 10 mA | 1.2212 | 1.2517 to 1.2706 | 1.3122 |  | at least 0.96, at most 1.44 | all | ff_hot iload=10m vsel=1 | extracted | ac | met |
| undershoot_0v90 | Undershoot in the 0.90 V range on a 1 to 10 mA load step with 10 ns edges | 52.514 | 63.018 | 80.595 | mV | at most 120 | all | ss_hot vsel=1 | extracted | step | met |
| undershoot_stretch_0v90 | Undershoot in the 0.90 V range on the 1 to 10 mA step, stretch goal | 52.514 | 63.018 | 80.595 | mV | at most 90 | all | ss_hot vsel=1 | extracted | step | met (stretch) |
| recovery_0v90 | Time in the 0.90 V range from the start of the step until the output stays within 10 mV of its final value | 0.0135 | 0.0305 | 0.0465 | us | at most 1 | all | ss_hot vsel=1 | extracted | step | met |
| release_overshoot_0v90 | Output above its settled 10 mA level in the 0.90 V range on the 10 to 1 mA release with a 10 ns edge | 48.628 | 59.575 | 76.898 | mV | at most 120 | all | ss_hot vsel=1 | extracted | step | met |
| psrr_0v90 | Supply rejection in the 0.90 V range at 100 kHz, 10 mA | 64.05 | 64.577 | 65.544 | dB | at least 30 | all | ss_cold iload=10m vsel=1 | extracted | psrr | met |
| quiescent_0v90 | Input current less the load current in the 0.90 V range, at 1 and 10 mA | 317.69 | 317.69 to 322.04 | 322.04 | uA | at most 350 | tt | tt iload=10m | extracted | dc | met |
| offset_read_0v90 | Test-mode offset read with 0.90 V forced, times 1.5, less the closed-loop output error at 1 mA, with 10 pF at sense | 0.00065 | 0.00555 to 0.47645 | 0.58275 | mV | at most 4 | tt, ss_cold, ss_hot, ff_hot, ff_cold | ss_hot vsel=1 sample 20 | extracted | testmode | met |
| testmode_vout_low_0v90 | Lowest output in the 0.90 V range through test-mode entry, read, and exit by a reset with tck held, at 1 mA | 0.89602 | 0.89751 | 0.89811 | V | at least 0.882 | all | ff_hot vsel=1 | extracted | testmode | met |
| testmode_vout_high_0v90 | Highest output in the 0.90 V range through test-mode entry, read, and exit by a reset with tck held, at 1 mA | 0.9222 | 0.92739 | 0.93154 | V | at most 0.99 | all | ff_cold vsel=1 | extracted | testmode | met |
| startup_peak_0v90 | Highest output in the 0.90 V range after a vin ramp of 1, 10 or 200 us with vcore present, into 90 Ohm (10 mA) or 900 Ohm (1 mA) | 0.89992 | 0.90003 to 0.9003 | 0.90222 | V | at most 0.99 | all | ff_cold rload=900 tramp=1u vsel=1 | extracted | startup | met |
| startup_0v90 | Time in the 0.90 V range after VIN settles until the output stays within 2% of 0.90 V, 1 us and 200 us ramps, 90 Ohm | 0 | 0 to 0.21433 | 0.60651 | us | at most 50 | all | ss_cold rload=90 tramp=1u vsel=1 | extracted | startup | met |
| reg_power_up_peak_0v90 | Highest output of the whole circuit with its logic through power-up with vsel high and vcore late: 1.20 V until vcore is good, then the change down, 1 mA | 1.1999 | 1.2001 | 1.2004 | V | at most 1.32 | all | ss_hot vsel=1 | extracted | reg | met |
| line_transient_0v90 | Lowest output in the 0.90 V range while vin falls from 3.6 to 3.0 V in 1 us and rises back in 1 us | 0.89745 | 0.89767 to 0.89782 | 0.89812 | V | at least 0.882 | all | ss_cold iload=1m vsel=1 | extracted | line | met |
| line_transient_high_0v90 | Highest output in the 0.90 V range while vin falls from 3.6 to 3.0 V in 1 us and rises back in 1 us | 0.90187 | 0.90226 to 0.90243 | 0.90289 | V | at most 0.918 | all | ss_hot iload=1m vsel=1 | extracted | line | met |
| line_transient_fast_0v90 | Lowest output in the 0.90 V range while vin falls from 3.6 to 3.0 V in 100 ns and rises back in 100 ns | 0.86995 | 0.87315 to 0.87328 | 0.87972 | V | at least 0.882 | all | ss_hot iload=10m tedge=100n vsel=1 | extracted | line | not met, pending |
| line_transient_fast_high_0v90 | Highest output in the 0.90 V range while vin falls from 3.6 to 3.0 V in 100 ns and rises back in 100 ns | 0.92037 | 0.92119 to 0.92223 | 0.92262 | V | at most 0.918 | all | ss_hot iload=1m tedge=100n vsel=1 | extracted | line | not met, pending |
| range_down_low | Lowest output when the range changes from 1.20 to 0.90 V while running, 1 and 10 mA | 0.89982 | 0.89994 to 0.89996 | 0.90018 | V | at least 0.882 | all | ff_cold iload=10m | extracted | range | met |
| range_down_settle | Time from the change to 0.90 V until the output stays within 2% of 0.90 V, 1 and 10 mA | 0.17411 | 0.26335 to 0.26366 | 0.40163 | us | at most 10 | all | ss_hot iload=10m | extracted | range | met |
| range_up_high | Highest output when the range changes from 0.90 to 1.20 V while running, 1 and 10 mA | 1.207 | 1.218 to 1.2185 | 1.2584 | V | at most 1.32 | all | ss_cold iload=10m | extracted | range | met |
| range_up_settle | Time from the change to 1.20 V until the output stays within 2% of 1.20 V, 1 and 10 mA | 0.2699 | 0.2699 to 0.27095 | 0.52585 | us | at most 10 | all | ss_cold iload=10m | extracted | range | met |
| lshift_range_no_vcore | Range channel held at the 1.20 V range with vcore absent, from either latch state (1 = held) | 1 | 1 | 1 |  | at least 1 | all | tt | schematic | lshift | met |

### Both ranges

Each row of the 1.20 V range beside its row in the 0.90 V range (the same bench at vsel = 1, or for dc the read after the change of range in the same run), as min / typ / max over the row's corners, conditions and samples.

| Row | 1.20 V | 0.90 V | Unit | Limit at 1.20 V | Limit at 0.90 V |
|---|---|---|---|---|---|
| accuracy | 1.1903 / 1.1904 to 1.2077 / 1.208 | 0.89269 / 0.89269 to 0.90608 / 0.90634 | V | at least 1.176, at most 1.224 | at least 0.882, at most 0.918 |
| phase_margin | 91.982 / 95.715 to 97.526 / 99.015 | 89.213 / 93.301 to 95.576 / 97.474 | deg | at least 55 | at least 55 |
| phase_margin_stretch | 91.982 / 95.715 to 97.526 / 99.015 | 89.213 / 93.301 to 95.576 / 97.474 | deg | at least 65 | at least 65 |
| unity_gain | 6.6119 / 8.2667 / 10.211 | 8.1604 / 10.318 / 12.836 | MHz | at least 5 | at least 5 |
| undershoot | 54.511 / 64.104 / 82.205 | 52.514 / 63.018 / 80.595 | mV | at most 120 | at most 120 |
| undershoot_stretch | 54.511 / 64.104 / 82.205 | 52.514 / 63.018 / 80.595 | mV | at most 90 | at most 90 |
| recovery | 0.0295 / 0.0425 / 0.0635 | 0.0135 / 0.0305 / 0.0465 | us | at most 1 | at most 1 |
| psrr | 60.273 / 60.69 / 61.42 | 64.05 / 64.577 / 65.544 | dB | at least 30 | at least 30 |
| quiescent | 315.25 / 315.25 to 315.58 / 315.58 | 317.69 / 317.69 to 322.04 / 322.04 | uA | at most 350 | at most 350 |
| offset_read | 0.007 / 0.012 to 0.636 / 0.802 | 0.00065 / 0.00555 to 0.47645 / 0.58275 | mV | at most 4 | at most 4 |
| startup | 0 / 0 to 0.51911 / 0.95908 | 0 / 0 to 0.21433 / 0.60651 | us | at most 50 | at most 50 |
| testmode_vout_low | 1.1937 / 1.1964 / 1.1964 | 0.89602 / 0.89751 / 0.89811 | V | at least 1.176 | at least 0.882 |
| testmode_vout_high | 1.212 / 1.2159 / 1.2288 | 0.9222 / 0.92739 / 0.93154 | V | at most 1.32 | at most 0.99 |
| startup_peak | 1.1997 / 1.1998 to 1.2001 / 1.2007 | 0.89992 / 0.90003 to 0.9003 / 0.90222 | V | at most 1.32 | at most 0.99 |
| reg_power_up_peak | 1.1999 / 1.2001 / 1.2004 | 1.1999 / 1.2001 / 1.2004 | V | at most 1.32 | at most 1.32 |
| release_overshoot | 52.502 / 63.028 / 80.611 | 48.628 / 59.575 / 76.898 | mV | at most 120 | at most 120 |
| line_transient | 1.1968 / 1.197 to 1.1971 / 1.1974 | 0.89745 / 0.89767 to 0.89782 / 0.89812 | V | at least 1.176 | at least 0.882 |
| line_transient_high | 1.2021 / 1.2025 to 1.2026 / 1.2032 | 0.90187 / 0.90226 to 0.90243 / 0.90289 | V | at most 1.224 | at most 0.918 |
| line_transient_fast | 1.1654 / 1.1678 to 1.1679 / 1.1751 | 0.86995 / 0.87315 to 0.87328 / 0.87972 | V | at least 1.176 | at least 0.882 |
| line_transient_fast_high | 1.2217 / 1.2221 to 1.2229 / 1.2243 | 0.92037 / 0.92119 to 0.92223 / 0.92262 | V | at most 1.224 | at most 0.918 |
| zero_tracking | 1.1935 / 1.2073 to 1.2205 / 1.2687 | 1.2212 / 1.2517 to 1.2706 / 1.3122 |  | at least 0.96, at most 1.44 | at least 0.96, at most 1.44 |

## Test-mode logic and model

The logic is placed and routed by the stock OpenROAD flow (flow/flow.tcl) on the kit's 1.2 V core library, and timed at its slow (1.08 V, 125 deg C) and fast (1.32 V, -40 deg C) corners with a 5% derate. Its netlist mark is extracted because the flow times the routed layout with OpenRCX parasitics. The model rows compare the real-number model (model/) with the transistors, and the logic bench runs the logic against that model.

| Row | Parameter | Value | Unit | Limit | Netlist | Bench | Status |
|---|---|---|---|---|---|---|---|
| model_agreement | Model undershoot less transistor undershoot, magnitude, on the 1 to 10 mA step | 1.385 to 2.016 | mV | at most 15 | model | model | met |
| logic_bench | Failed checks of the self-checking logic bench around the model | 0 |  | at most 0 | model | logic | met |
| logic_reset | Outputs unknown after reset, in Icarus | 0 |  | at most 0 | model | logic | met |
| flow_routed | Routing and DRC violations after the stock OpenROAD flow | 0 |  | at most 0 | extracted | flow | met |
| flow_setup | Worst setup slack at the slow and fast corners with a 5% derate | 38.48 | ns | at least 0 | extracted | flow | met |
| flow_hold | Worst hold slack at the slow and fast corners with a 5% derate | 0.13 | ns | at least 0 | extracted | flow | met |
| model_undershoot | Undershoot of the real-number model on the 1 to 10 mA step with 10 ns edges, its parameters from the corner's block runs; 105 mV is the specification's 120 mV less the 15 mV agreement band, so a model within that band and this row leaves the transistors under 120 mV | 52.626 to 80.189 | mV | at most 105 | model | model | met |
| model_agreement_fast_edge | Model undershoot less transistor undershoot, magnitude, on a 1 to 10 mA step with a 1 ns edge | 0.581 to 3.234 | mV | at most 15 | model | model | met |
| model_power_up | Model power-up peak less the transistors', magnitude, on the startup bench's 1 us vin ramp into 1.2 kOhm | 0.066 to 0.558 | mV | at most 15 | model | model | met |
| model_agreement_0v90 | Model undershoot less transistor undershoot, magnitude, on the 1 to 10 mA step with 10 ns edges, 0.90 V range | 1.264 to 2.155 | mV | at most 15 | model | model | met |
| logic_reset_clear | Samples of the reset test, in Icarus, where a known tm is high or tm_b low during or after a reset by rst_n, por_n or both | 0 |  | at most 0 | model | logic | met |
| flow_netlist_unit | Failed checks of the logic's unit test on the routed netlist with the kit's standard-cell Verilog models, in Icarus | 0 |  | at most 0 | extracted | flow | met |
| flow_netlist_reset | Unknown or not-clear outputs of the reset test on the routed netlist with the kit's standard-cell Verilog models, in Icarus | 0 |  | at most 0 | extracted | flow | met |
| flow_density_items | Items of the kit deck's chip-wide density rules (AFil.g/g1, AFil.g2/g3, GFil.g, M1.j/k to M5.j/k, M1Fil.h/k to M5Fil.h/k, TM1.c/d, TM2.c/d), excluded by rule name from flow.violations and left to the chip's fill; printed, and gates nothing | 15 |  | at most 0 | extracted | flow | missed (stretch) |

## Absolute maximum ratings

| Parameter | Rating | Basis |
|---|---|---|
| vin to vss | 3.6 V | Highest supply at which every row is simulated. Not characterised above it |
| vcore to vss | 1.32 V | Highest core supply simulated |
| force, sense | vss to vin | Switch terminals on vin-domain gates |
| drain to source, any device | 5.3 V | SG13G2 Process Specification, sections 2.4 and 2.5, BVDSS of the hv devices (minimum) |
| MIM capacitor voltage | 15 V | SG13G2 Process Specification, section 2.12, BVMIM (minimum) |
| junction temperature | -40 to 125 deg C | Range of the signed corners |

The SG13G2 Process Specification (sections 2.4 and 2.5) states a gate voltage of at most 3.3 V for the hv devices at 27 deg C (L at least 0.6 um for NMOS, 0.5 um for PMOS). Every hv gate that can see vin has at least that length. The level shifter's and the switches' gates swing to the full vin, up to 3.6 V at the fast corners, which is above that condition, so a product that runs vin above 3.3 V must accept it. The pass device's gate-source voltage reaches at most 1.0463 V and tg_div's gate at most 3.5998 V (reg, the same signoff run).

## Area

| Block | Area (um2) | Source | Drawn over device area |
|---|---|---|---|
| ea | 18081 | drawn, bounding box 143.10 x 126.35 um | 1.53 |
| bias | 2460 | drawn, bounding box 51.92 x 47.38 um | 2.52 |
| comp | 4375 | drawn, bounding box 82.23 x 53.20 um | 1.30 |
| pass | 20160 | estimate | - |
| divider | 7876 | estimate | - |
| lshift | 1463 | estimate | - |
| top (12 switches, output capacitor, reference filter, test-path resistors) | 53774 | estimate | - |
| total | 108188 | 24915 drawn, 83272 estimated | - |

An estimate is 1.4 times the area of the block's own devices in its schematic: each MOS gate with 1.2 um of contacted diffusion, each rppd with its heads, each MIM plate with a 1.2 um margin. The last column gives the same ratio for the drawn blocks. Bounding boxes are read from build/layout by layout/area.py, and the estimates from spice/ by this script.

## DC regulation

| Parameter | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|
| line regulation, 1.20 V, vin 3.0 to 3.6 V, 1 and 10 mA | 16.667 | 66.667 to 133.33 | 200 | uV/V | dc, each mismatch sample, the same signoff run |
| load regulation, 1.20 V, 1 to 10 mA, vin 3.0 and 3.6 V (output fall) | 1.1111 | 2.2222 to 3.3333 | 5.5556 | uV/mA | dc, each mismatch sample, the same signoff run |
| line regulation, 0.90 V, vin 3.0 to 3.6 V, 1 and 10 mA | 11.667 | 26.667 to 75 | 113.33 | uV/V | dc, each mismatch sample, the same signoff run |
| load regulation, 0.90 V, 1 to 10 mA, vin 3.0 and 3.6 V (output fall) | 1.5556 | 2.1111 to 2.2222 | 3.7778 | uV/mA | dc, each mismatch sample, the same signoff run |

dc prints vout to 10 uV, so these figures step by 17 uV/V and 1.1 uV/mA. Each dc run reads the 1.20 V range and then, after a change of range at 10 us, the 0.90 V range.

The quiescent current row is judged at typical alone. Over every corner, load and mismatch sample it is:

| Corner | 1.20 V (uA) | Runs | 0.90 V (uA) | Runs |
|---|---|---|---|---|
| ff_cold | 249.69 to 320.44 | 80 | 251.92 to 339.62 | 80 |
| ff_hot | 443.39 to 517.2 | 80 | 446.57 to 534.5 | 80 |
| ss_cold | 197.59 to 255.89 | 80 | 199.56 to 274.83 | 80 |
| ss_hot | 347.08 to 405.4 | 80 | 350 to 422.35 | 80 |
| tt | 283.98 to 348.4 | 82 | 286.57 to 366.65 | 82 |

Each figure is the input current less the load current from the dc bench in the same signoff run.

## Stability and output capacitance

| Parameter | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|
| largest extra capacitance at vout that keeps 55 deg, 1.20 V, 1 and 10 mA | 500 | 1000 to 5000 | 5000 | pF | ac, the same signoff run |
| largest extra capacitance at vout that keeps 55 deg, 0.90 V, 1 and 10 mA | 500 | 500 to 3000 | 5000 | pF | ac, the same signoff run |

These figures, and the loop rows under Electrical characteristics (phase_margin, unity_gain and phase_margin_testmode, their stretch and 0.90 V rows, and the unity-gain frequency that zero_tracking divides by), are read from the closed-loop ratio v(fb) / (v(inp) - v(fb)) with the loop unbroken, not from a return ratio. No gain margin is given.

The extra capacitance is stepped through 100, 200, 500, 1000, 1500, 2000, 3000 and 5000 pF on top of the 50 pF on chip, and the figure is the last step before the phase margin first falls under 55 deg. A load of more capacitance than the minimum in this table is not covered. The light load sets it, because the follower's output pole falls with its current.

## Supply rejection and noise

| Parameter | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|
| lowest supply rejection, 1.20 V, 1 kHz to 100 MHz, 10 mA | 3.1859 | 3.6918 | 4.1206 | dB | psrr, the same signoff run |
| frequency of the lowest rejection, 1.20 V | 49.6 | 55.883 | 67.675 | MHz | psrr, the same signoff run |
| output noise, 1.20 V, 10 Hz to 10 MHz, 10 mA | 145.72 | 168.39 | 199.31 | uV rms | psrr, .noise, the same signoff run |
| lowest supply rejection, 0.90 V, 1 kHz to 100 MHz, 10 mA | 3.4435 | 4.0365 | 4.4908 | dB | psrr, the same signoff run |
| frequency of the lowest rejection, 0.90 V | 55.593 | 62.991 | 77.958 | MHz | psrr, the same signoff run |
| output noise, 0.90 V, 10 Hz to 10 MHz, 10 mA | 115.27 | 132.83 | 156.26 | uV rms | psrr, .noise, the same signoff run |

Above the loop's bandwidth the 50 pF on chip and the pass device's gate-drain capacitance set the rejection. The plot under Typical characteristics shows the whole curve. The noise figure is an estimate from ngspice's .noise at the operating point, integrated over 10 Hz to 10 MHz, with the bench's reference and its 10 kOhm made noiseless, so it holds the regulator's own devices and resistors only.

## Line transient

| Parameter | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|
| lowest vout, 1.20 V, vin 3.6 to 3.0 V and back, 1 us edges, 1 and 10 mA | 1.1968 | 1.197 to 1.1971 | 1.1974 | V | line, the same signoff run |
| highest vout, 1.20 V, vin 3.6 to 3.0 V and back, 1 us edges, 1 and 10 mA | 1.2021 | 1.2025 to 1.2026 | 1.2032 | V | line, the same signoff run |
| lowest vout, 1.20 V, vin 3.6 to 3.0 V and back, 100 ns edges, 1 and 10 mA | 1.1654 | 1.1678 to 1.1679 | 1.1751 | V | line, the same signoff run |
| highest vout, 1.20 V, vin 3.6 to 3.0 V and back, 100 ns edges, 1 and 10 mA | 1.2217 | 1.2221 to 1.2229 | 1.2243 | V | line, the same signoff run |
| lowest vout, 0.90 V, vin 3.6 to 3.0 V and back, 1 us edges, 1 and 10 mA | 0.89745 | 0.89767 to 0.89782 | 0.89812 | V | line, the same signoff run |
| highest vout, 0.90 V, vin 3.6 to 3.0 V and back, 1 us edges, 1 and 10 mA | 0.90187 | 0.90226 to 0.90243 | 0.90289 | V | line, the same signoff run |
| lowest vout, 0.90 V, vin 3.6 to 3.0 V and back, 100 ns edges, 1 and 10 mA | 0.86995 | 0.87315 to 0.87328 | 0.87972 | V | line, the same signoff run |
| highest vout, 0.90 V, vin 3.6 to 3.0 V and back, 100 ns edges, 1 and 10 mA | 0.92037 | 0.92119 to 0.92223 | 0.92262 | V | line, the same signoff run |

The bench drops vin from 3.6 to 3.0 V and raises it again 3.5 us later, each edge linear over 1 us or 100 ns. The pull-up's bias b6 hangs from a cascode whose source is driven from vin by a capacitor equal to the coupling capacitor to vout, so b6 follows vin on a falling edge of any slope and on a rising edge up to about 3.6 V/us, where that capacitor's current equals the cascode's 20 uA. On 100 ns edges (6 V/us) the cascode lags by about 10 ns and turns off on the rising edge, so the output leaves its 2% band for a few tens of nanoseconds after each edge (rows line_transient_fast and line_transient_fast_0v90 and their high rows, not met and listed in signoff/pending). Edges of 1 us move the output by at most 3.3 mV.

## Reference input

vref must come from a source of about 10 kOhm, the value every bench uses. With it the on-chip reference filter (two rppd segments and a MIM capacitor) has the same time constant as the divider and its speed-up capacitors, so inp and fb fall together when test mode ends. A stiffer or weaker source changes the filter's time constant, and the test-mode rows (testmode_vout_low, testmode_vout_high) were not simulated with one.

## Model's validated range

| Row | Comparison | Over the corners | Unit |
|---|---|---|---|
| model_agreement | Model undershoot less transistor undershoot, magnitude, on the 1 to 10 mA step | 1.385 to 2.016 | mV |
| model_undershoot | Undershoot of the real-number model on the 1 to 10 mA step with 10 ns edges, its parameters from the corner's block runs; 105 mV is the specification's 120 mV less the 15 mV agreement band, so a model within that band and this row leaves the transistors under 120 mV | 52.626 to 80.189 | mV |
| model_agreement_fast_edge | Model undershoot less transistor undershoot, magnitude, on a 1 to 10 mA step with a 1 ns edge | 0.581 to 3.234 | mV |
| model_power_up | Model power-up peak less the transistors', magnitude, on the startup bench's 1 us vin ramp into 1.2 kOhm | 0.066 to 0.558 | mV |
| model_agreement_0v90 | Model undershoot less transistor undershoot, magnitude, on the 1 to 10 mA step with 10 ns edges, 0.90 V range | 1.264 to 2.155 | mV |

The real-number model is compared with the transistors only in these runs, at the signed corners, and doc/model-records.md adds its supply rejection against the transistors' sweep. Outside them (other edges, loads above 10 mA, supplies outside 3.0 to 3.6 V, test mode's analog path) the model is not validated.

## Typical characteristics

![step](plot_step.png)

Load step. vout at each corner on a 1 to 10 mA step with 10 ns edges (left), and on the release to 1 mA 2.5 us later (right).

![loop](plot_loop.png)

Loop gain and phase at 10 mA at each corner, and at 1 mA at tt (dashed), from the error at the amplifier's inputs with the loop closed.

![psrr](plot_psrr.png)

Supply rejection at 10 mA, -20 log of vout over vin. The limit applies at 100 kHz (dashed line).

![startup](plot_startup.png)

Power-up. vout on a 1 us vin ramp into 1.2 kOhm (1 mA, solid) and 120 Ohm (10 mA, dashed), with vin at tt (dotted, right axis). The soft start sets the pace, so the 10 mA curves lie under the 1 mA ones.

![range](plot_range.png)

Range change at each corner, 1 mA (solid) and 10 mA (dashed). The chip's logic selects 0.90 V at 10 us (left) and 1.20 V again at 30 us (right).

![testmode](plot_testmode.png)

Test-mode read at tt. The key is clocked in from 6 us and tm rises on its 16th edge. sense then settles to vout, which follows force plus the offset. rst_n ends test mode at 12.5 us.

## Layout

The error amplifier, the bias block and the compensation network are drawn in Magic (layout/). The pass device, the divider, the switches and the level shifter are not drawn yet.

![ea](layout_ea.png)

Error amplifier (ea).

![bias](layout_bias.png)

Bias block (bias).

![comp](layout_comp.png)

Compensation network (comp).

## Model records

The real-number model's records against the transistors are in [model-records.md](model-records.md).
