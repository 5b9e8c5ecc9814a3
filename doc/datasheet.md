# polrail: 1.20 V capless regulator for IHP SG13G2

Written by doc/datasheet.tcl from build/signoff/polrail/spec/values.csv and build/signoff/polrail/report.json. Edit the script or rerun it, not this file.

polrail is a point-of-load linear regulator for the IHP SG13G2 process. It takes 3.0 to 3.6 V at vin and delivers 1.20 V at vout for a load of 1 to 10 mA. It needs no external capacitor: 50 pF of MIM capacitance on chip holds the output. An NMOS source follower carries the load current, and a two-stage Miller amplifier drives its gate so that vout is twice vref. The amplifier is lead-compensated by a triode MOS nulling resistor whose gate is biased from a replica of the second stage, so the compensation zero follows the loop's unity-gain frequency over process and temperature.

A keyed test mode turns the loop into a unity-gain buffer of the voltage at force. A tester then reads the amplifier's offset at sense, and with it the die's output error, in a few microseconds.

## Pins

| Pin | Type | Domain | Function |
|---|---|---|---|
| vin | supply | vin | Input supply, 3.0 to 3.6 V |
| vss | ground | - | Ground of the regulator and its logic |
| vcore | supply | vcore | 1.2 V core supply of the test-mode logic. The level shifter holds normal mode while it is absent |
| vout | output | vin | Regulated 1.20 V output, 1 to 10 mA |
| vref | input | vin | 0.6 V reference, filtered on chip. vout is twice vref |
| force | test input | vin | In test mode, the amplifier's + input in place of vref. Drive 1.20 V from 1 kOhm or less |
| sense | test output | vin | In test mode, vout through 40 kOhm on chip, for a high-impedance tester input |
| tm | input | vcore | Test-mode request from the logic, active high |
| tm_b | input | vcore | Complement of tm |
| tck | logic input | vcore | Key clock, 10 MHz, rising edge |
| tdi | logic input | vcore | Key data, most significant bit first |
| rst_n | logic input | vcore | Asynchronous reset of the logic, active low. It ends test mode |

## Operation

In normal mode the divider closes the loop and vout settles at twice vref. On a load step the 50 pF on chip carries the output until the loop responds. The second stage's pull-up and an extra pull-down branch are coupled to vout, so they answer a droop or a rise at once, ahead of the first stage.

At power-up a soft start holds the amplifier's target at zero until the bias core runs and then ramps it, so the loop stays out of dropout while vin rises. While vcore is absent the level shifter holds every switch in normal mode, so the regulator runs without its logic.

The logic (rtl/polrail_tm.sv) enters test mode when the first 16 bits on tdi after rst_n rises equal the key 16'hB4E1, sampled on rising edges of tck. tm rises on the 16th edge. A wrong bit locks the logic out until the next reset, and clocks after the 16th change nothing. Asserting rst_n ends test mode at once.

In test mode the level shifter opens the divider and the reference path and then closes the test switches, break before make. fb follows vout, force drives the amplifier's + input, and sense is connected to vout. The offset is v(sense) - v(force), and the normal-mode output error is predicted as twice that offset.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vin | 3.0 | 3.3 | 3.6 | V |
| vcore | 1.08 | 1.2 | 1.32 | V |
| load current | 1 | - | 10 | mA |
| vref | - | 0.6 | - | V |
| temperature | -40 | 27 | 125 | deg C |
| tck frequency | - | 10 | - | MHz |

Every row is signed at these corners. res, cap and hbt name the kit's corners of resistors, MIM capacitors and bipolar devices.

| Corner | Process | vin | vcore | Temperature (deg C) | res, cap, hbt |
|---|---|---|---|---|---|
| tt | tt | 3.3 | 1.2 | 27 | typ, typ, typ |
| ss_cold | ss | 3.0 | 1.08 | -40 | wcs, wcs, wcs |
| ss_hot | ss | 3.0 | 1.08 | 125 | wcs, wcs, wcs |
| ff_hot | ff | 3.6 | 1.32 | 125 | bcs, bcs, bcs |
| ff_cold | ff | 3.6 | 1.32 | -40 | bcs, bcs, bcs |

## Electrical characteristics

All figures come from one run of `signoff run signoff/polrail.toml` (signoff 1.6c), whose verdict was SIGNOFF PASS. Its 42 input files match the files now in the tree.

Min and max are taken over every corner, condition and mismatch sample of the row, and typ over those at tt.

Extracted means that bias, ea and comp were simulated from their layouts (Magic, wiring capacitance), and pass, divider, tgate and lshift from their schematics. signoff's own table calls these rows schematic, because not every cell has a layout. Schematic means that every cell was simulated from its schematic.

| Row | Parameter | Min | Typ | Max | Unit | Limit | Worst at | Netlist | Bench | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| accuracy | Output voltage, untrimmed, mean +/- 3 sigma of mismatch, VIN 3.0 and 3.6 V, 1 and 10 mA | 1.1903 | 1.1907 to 1.2058 | 1.2062 | V | at least 1.176, at most 1.224 | ff_hot iload=10m vdd=3.0, 3sigma of 20 samples | extracted | dc | met |
| phase_margin | Regulation-loop phase margin at 1 mA and 10 mA | 106.17 | 109.22 to 111.75 | 113.81 | deg | at least 55 | ff_hot iload=1m | extracted | ac | met |
| phase_margin_stretch | Regulation-loop phase margin, stretch goal | 106.17 | 109.22 to 111.75 | 113.81 | deg | at least 65 | ff_hot iload=1m | extracted | ac | met (stretch) |
| unity_gain | Regulation-loop unity-gain frequency at 10 mA | 7.5819 | 9.4417 | 11.61 | MHz | at least 5 | ss_hot iload=10m | extracted | ac | met |
| undershoot | Undershoot on a 1 to 10 mA load step with 10 ns edges | 67.771 | 79.513 | 101.55 | mV | at most 120 | ss_hot | extracted | step | met |
| undershoot_stretch | Undershoot on the 1 to 10 mA step, stretch goal | 67.771 | 79.513 | 101.55 | mV | at most 90 | ss_hot | extracted | step | missed (stretch) |
| recovery | Time from the start of the step until the output stays within 10 mV of its final value | 0.0135 | 0.0355 | 0.0545 | us | at most 1 | ss_hot | extracted | step | met |
| psrr | Supply rejection at 100 kHz, 10 mA | 49.646 | 52.751 | 55.488 | dB | at least 30 | ss_hot iload=10m | extracted | psrr | met |
| quiescent | Input current less the load current, at 1 and 10 mA | 285.08 | 285.08 to 285.9 | 285.9 | uA | at most 350 | tt iload=10m | extracted | dc | met |
| offset_read | Test-mode offset times the divider ratio, less the closed-loop output error at 1 mA | 0.016 | 0.135 to 1.516 | 1.688 | mV | at most 4 | ff_hot sample 2 | extracted | testmode | met |
| read_time | Screen time: first key clock to a sense reading settled within 0.2 mV | 4.759 | 4.981 to 4.991 | 5.339 | us | at most 1000 | ss_hot sample 2 | extracted | testmode | met |
| regulates_tt | Whole circuit with its logic: output at 1 and 10 mA after power-up, typical corner | 1.1998 | 1.1998 | 1.1998 | V | at least 1.176, at most 1.224 | tt | extracted | reg | met |
| regulates | Whole circuit with its logic: output at 1 and 10 mA after power-up | 1.1997 | 1.1998 | 1.2 | V | at least 1.176, at most 1.224 | ff_cold | extracted | reg | met |
| startup | Time after VIN settles until the output stays within 2% of 1.20 V, 1 us and 200 us ramps | 0 | 0 | 0.067381 | us | at most 50 | ff_hot tramp=1u | extracted | startup | met |
| testmode_vout_low | Lowest output through test-mode entry, read, and exit by a reset with tck held, at 1 mA | 1.1909 | 1.1969 | 1.1969 | V | at least 1.176 | ss_hot | extracted | testmode | met |
| testmode_vout_high | Highest output through test-mode entry, read, and exit by a reset with tck held, at 1 mA | 1.2146 | 1.2252 | 1.2382 | V | at most 1.32 | ff_hot | extracted | testmode | met |
| no_vcore_vout_low | Lowest output after the vin ramp with vcore absent, level-shifter latch pushed to either state | 1.1997 | 1.1998 | 1.2 | V | at least 1.176 | ff_cold | extracted | reg | met |
| no_vcore_vout_high | Highest output after the vin ramp with vcore absent, level-shifter latch pushed to either state | 1.1997 | 1.1998 | 1.2 | V | at most 1.32 | ss_hot | extracted | reg | met |
| startup_peak | Highest output after a vin ramp of 1, 10 or 200 us, into 120 Ohm (10 mA) or 1.2 kOhm (1 mA) | 1.1997 | 1.1998 to 1.2133 | 1.2532 | V | at most 1.32 | ff_hot rload=1.2k tramp=1u | extracted | startup | met |
| reg_power_up_peak | Highest output of the whole circuit with its logic through power-up, vcore late, 1 mA | 1.2027 | 1.2027 | 1.2033 | V | at most 1.32 | ss_cold | extracted | reg | met |
| release_overshoot | Output above its settled 10 mA level on the 10 to 1 mA release with a 10 ns edge | 58.222 | 70.184 | 90.663 | mV | at most 120 | ss_hot | extracted | step | met |
| zero_tracking | Nulling-resistor zero over loop unity-gain frequency, from node voltages, at 1 and 10 mA | 1.0707 | 1.0807 to 1.1124 | 1.1545 |  | at least 0.96, at most 1.44 | ss_hot iload=1m | extracted | ac | met |
| phase_margin_testmode | Loop phase margin in test mode (beta = 1) at 1 mA and 10 mA | 86.347 | 91.023 to 94.537 | 97.549 | deg | at least 45 | ff_hot iload=1m | extracted | ac | met |
| bias_current | Bias block supply current, start-up leg included | 10.451 | 14.849 | 22.235 | uA | at most 25 | ff_hot | extracted | bias | met |
| bias_start | Bias core start-up after a 1 us vin ramp | 0.19216 | 0.23333 | 0.62076 | us | at most 10 | ss_cold | extracted | bias | met |
| lshift_gap_in | Break-before-make on entering test mode | 2.0781 | 3.24 | 5.4699 | ns | at least 1 | ff_cold | schematic | lshift | met |
| lshift_gap_out | Break-before-make on leaving test mode | 2.2503 | 3.4761 | 5.844 | ns | at least 1 | ff_cold | schematic | lshift | met |
| lshift_gap_in_weak_drive | Break-before-make on entering test mode at vin 3.6 V and vcore 1.08 V | 2.0797 | 2.9001 | 4.3026 | ns | at least 1 | ff_cold | schematic | lshift | met |
| lshift_gap_out_weak_drive | Break-before-make on leaving test mode at vin 3.6 V and vcore 1.08 V | 2.2516 | 3.1236 | 4.6167 | ns | at least 1 | ff_cold | schematic | lshift | met |
| lshift_no_vcore | Switches held in normal mode with vcore absent, from either latch state (1 = held) | 1 | 1 | 1 |  | at least 1 | tt | schematic | lshift | met |
| lshift_quiescent | Level shifter and vcore detector current from vin | 0.30126 | 0.52702 | 0.89016 | uA | at most 2 | ff_cold | schematic | lshift | met |
| logic_reset_async | Test-mode logic in the analog run: rst_n falling to tm low, tck held | 1.1577 | 1.1705 | 1.2209 | ns | at most 50 | ss_cold | schematic | cosim | met |

## Test-mode logic and model

The logic is placed and routed by the stock OpenROAD flow (flow/flow.tcl) on the kit's 1.2 V core library, and timed at its slow (1.08 V, 125 deg C) and fast (1.32 V, -40 deg C) corners with a 5% derate. Its netlist mark is extracted because the flow times the routed layout with OpenRCX parasitics. The model rows compare the real-number model (model/) with the transistors, and the logic bench runs the logic against that model.

| Row | Parameter | Value | Unit | Limit | Netlist | Bench | Status |
|---|---|---|---|---|---|---|---|
| model_agreement | Model undershoot less transistor undershoot, magnitude, on the 1 to 10 mA step | 4.874 to 6.089 | mV | at most 15 | model | model | met |
| logic_bench | Failed checks of the self-checking logic bench around the model | 0 |  | at most 0 | model | logic | met |
| logic_reset | Outputs unknown after reset, in Icarus | 0 |  | at most 0 | model | logic | met |
| flow_routed | Routing and DRC violations after the stock OpenROAD flow | 0 |  | at most 0 | extracted | flow | met |
| flow_setup | Worst setup slack at the slow and fast corners with a 5% derate | 38.52 | ns | at least 0 | extracted | flow | met |
| flow_hold | Worst hold slack at the slow and fast corners with a 5% derate | 0.14 | ns | at least 0 | extracted | flow | met |
| model_undershoot | Undershoot of the real-number model on the 1 to 10 mA step with 10 ns edges, its parameters from the corner's block runs | 62.309 to 95.551 | mV | at most 110 | model | model | met |

## Typical characteristics

![step](plot_step.png)

Load step. vout at each corner on a 1 to 10 mA step with 10 ns edges (left), and on the release to 1 mA 2.5 us later (right).

![loop](plot_loop.png)

Loop gain and phase at 10 mA at each corner, and at 1 mA at tt (dashed), from the error at the amplifier's inputs with the loop closed.

![psrr](plot_psrr.png)

Supply rejection at 10 mA, -20 log of vout over vin. The limit applies at 100 kHz (dashed line).

![startup](plot_startup.png)

Power-up. vout on a 1 us vin ramp into 1.2 kOhm (1 mA, solid) and 120 Ohm (10 mA, dashed), with vin at tt (dotted, right axis). The soft start sets the pace, so the 10 mA curves lie under the 1 mA ones.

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
