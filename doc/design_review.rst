polrail design review
=====================

The plan was reviewed before design by reading it against the requirements, read again for
cases the first round missed (S1, S2), and reviewed once more after the first cut landed,
with the schematic simulated at the signed corners and at crossings (R13 to R22). A third
review, of the drawn core, the model, the logic and the documents, ran held-out cases on
the extracted core and read the plan for the 0.90 V range (R23 to R41). Building that
range added R42. A review of the signed design in both ranges added R43 and R44, on the
pull-up's drive and bias. Each finding below held for the design it was made on. The table gives
its failing case, its severity, the fix and the run or row that shows it now.

Runs are ``signoff run signoff/polrail.toml`` (every corner, mismatch where the row asks)
unless another command is named. ``make crossings`` runs ``bench/crossings.toml`` at the
fifteen crossing corners, and doc/crossings.md keeps its figures. Each figure says whether
it comes from the schematic or from the extracted core (ea, bias and comp drawn and
extracted, the rest schematic). R1 to R22 quote extracted figures from revision 4a7b7d7
and schematic figures from revision 7982ec2. R23, R24 and R29 to R41 quote the whole run
of 90afb26, R25 to R28 and R42 the whole run of c933591, and R43 and R44 the whole run of
7893892, which the README names, on the extracted core, unless another command is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - shown by
   * - R1
     - 1 to 10 mA in 10 ns needs about 1.7 pC of pass-gate charge (qg_pc, step bench). A
       class-A pull-up lets the gate sag with vout, and even a fixed gate gives 145 mV at
       ss_hot, the follower's own Vgs shift.
     - high
     - Pass device 8000 um / 0.6 um. Push-pull gate drive on a droop: the pull-up's gate is
       coupled to vout by 14.7 pF and an NMOS branch (xm7b) coupled to vout lets go, so
       the gate rises inside the edge. A 4 pF gate capacitor holds the gate against the
       pass device's Cgs in the first nanoseconds.
     - Row undershoot at every corner. Extracted core: 74.7 to 101.5 mV, worst at ss_hot
       (limit 120). qg_pc is printed.
   * - R2
     - wt without the follower gain, and Rc = 1/(1.2 gm1), misplace the zero.
     - high
     - Rc = 1/gm7 + 1/(1.2 wt Cc) from the replica bias, wt = beta Af gm1/Cc.
     - Row zero_tracking (R16).
   * - R3
     - Entering or leaving test mode moves the rail.
     - high
     - One tm edge, break-before-make in the vin domain, tg_fbs, force preset, the
       reference filter, 32 kOhm in the fb path and 40 kOhm in the sense path (S2).
     - Rows testmode_vout_low and testmode_vout_high. Extracted core: 1.191 to 1.238 V.
   * - R4
     - A reset with tck stopped leaves the switches open.
     - medium
     - Asynchronous rst_n clears tm at once.
     - testmode exits by a reset with tck held low. Row logic_reset_async, tests/rtl.
   * - R5
     - vin up with vcore absent leaves the level-shifter latch undefined and can put vout
       on the force pad.
     - high
     - A vcore-good detector holds the shifter normal and resets the latch. Benches drive
       tm through inverters on the vcore node.
     - reg: two copies with vcore at 0, the latch pushed to test and to normal through the
       vin ramp (rows no_vcore_vout_low and no_vcore_vout_high). Row lshift_no_vcore.
   * - R6
     - A sliding key window and floating pins enter test mode by chance.
     - medium
     - The key is accepted only as the first 16 clocks after reset. A wrong key locks out
       until reset.
     - tests/rtl (wrong, partial and shifted keys, a key after a wrong one). Row
       logic_bench: tests/logic/tb_logic.sv drives the logic and the model through right,
       wrong, partial and shifted keys, glitches on tck and tdi and a reset with tck held.
       [[fault]] tm_sliding_window (the key compared on a sliding window) is caught by it.
   * - R7
     - The shifter's weakest case (vcore 1.08 V, vin 3.6 V, -40 C, ss) is never simulated.
     - medium
     - The shifter flips with 0.8 V of drive there.
     - Rows lshift_gap_in_weak_drive and lshift_gap_out_weak_drive. The sf and fs cases
       are in the crossings run.
   * - R8
     - Gate stress above 3.3 V.
     - medium
     - L >= 0.6 um (NMOS) and 0.5 um (PMOS) wherever a gate can see vin.
     - reg prints vgs_pass_max and vgs_tgdiv_max. Not every device is reported.
   * - R9
     - Divider mismatch alone breaks the 4 mV read.
     - high
     - Equal 2 um wide legs of six segments.
     - Row offset_read, 20 samples at every corner.
   * - R10
     - tg_div's off leakage through r1 corrupts the read at ff_hot.
     - medium
     - tg_fbs bypasses r1 in test mode.
     - Row offset_read at ff_hot.
   * - R11
     - A model without the gate node misses the droop.
     - medium
     - model/polrail.sv keeps g as its own charge node, with the pass device's Cgs to vout
       and the gate capacitance both against vgs, the push-pull drive from tables taken on
       the extracted core, and the pass device's gate resistance.
     - Row model_agreement at every corner (limit 15 mV); figures in README.md.
   * - R12
     - The CI budget.
     - medium
     - Short benches, faults only on short benches.
     - The whole signoff run on the extracted core takes about 11 minutes on 8 cores.
   * - S1
     - offset_read bounded only above: a divider 1.5% off with a zero offset reads -9 mV
       and passes.
     - high
     - pred_err_mv is the magnitude of 2 x offset less the output error, per sample.
     - tests/cases testmode_read_low, testmode_opposite, testmode_agree.
   * - S2
     - Leaving test mode, inp falls in 3 ns and fb in about 20 ns, so the tail drives the
       gate down and vout drops by over 100 mV.
     - high
     - On-chip reference filter matching the divider's time constant, force ahead of it,
       32 kOhm in the fb path.
     - Row testmode_vout_low at every corner.
   * - R13
     - Power-up overshoot. A 10 us vin ramp at ss_cold peaked at 1.43 V, a 200 us ramp at
       1.39 V. The bias core did not start below 2.45 V of vin at ss_cold, because its
       start-up leg stacked a diode, a long PMOS and the kick device's threshold above
       vgn. Until then the first stage was starved while the pull-up lifted the gate, and
       on fast ramps the first stage came out of dropout too late.
     - high
     - The start-up leg kicks from one threshold of vin (the core now runs from 1.6 V at
       ss_cold). A soft start takes the amplifier's (+) input through a second input
       device whose gate charges only while xm7 conducts, so the target never runs ahead
       of what the loop can deliver and n1 never sits in dropout.
     - Row startup_peak: ramps of 1, 10 and 200 us into 120 Ohm and 1.2 kOhm. Row
       reg_power_up_peak. Extracted core: at most 1.253 V (ff_hot, 1 us, 1.2 kOhm).
       Ramps of 1 and 10 ms were run once on the schematic at four corners and peaked at
       1.2 V.
   * - R14
     - Undershoot margin. 116.8 mV at ss_hot and 116.1 mV at sf, 125 C, 3.0 V before
       extraction. The step bench also read its level while the pull-up bias was still
       settling from power-up, which flattered the figure.
     - high
     - Push-pull gate drive and a smaller gate capacitor (R1). The step now starts at
       8.5 us and its figures are printed only when the output and the pull-up bias have
       moved less than 0.5 mV over the 0.5 us before it.
     - Row undershoot. Extracted core: 101.5 mV at ss_hot, the worst of the signed
       corners (schematic 100.4 mV); crossings in doc/crossings.md. The 90 mV stretch
       row is missed at ss_hot and met at ss_cold.
   * - R15
     - Release overshoot unbounded. 10 to 1 mA in 10 ns peaked at 1.314 V.
     - medium
     - The step bench prints the overshoot above the settled 10 mA level. The push-pull
       branch pulls the gate down on a rise of vout.
     - Row release_overshoot. Extracted core: 90.7 mV at ss_hot (limit 120).
   * - R16
     - The technique had no figure of its own, and its measure read device internals,
       which fail on extracted, renumbered devices.
     - medium
     - ac runs a second sweep with 1 A injected at the gate. KCL at the gate in both
       sweeps gives gm7 and Cc from node voltages alone, and Rc follows from the voltage
       ratio across Rc and Cc. bias.sp reads only node voltages and source currents.
     - Row zero_tracking (0.96 to 1.44). Extracted core: 1.07 to 1.15 at every signed
       corner and both loads (schematic 1.25 to 1.34).
   * - R17
     - A crossings configuration inside signoff/ would run in CI, and its expected
       failures would turn every landing red.
     - medium
     - bench/crossings.toml includes signoff/polrail.toml and adds its own corners.
       ``make crossings`` runs it on the extracted core, ``make crossings-schematic`` on
       the schematic.
     - doc/crossings.md: every row met at the crossings except the comp block's own row
       at ff with slow passives (in signoff/pending). The ac operating-point failure at
       ff, -40 C, 3.6 V was mended and kept as the signed corner ff_cold.
   * - R18
     - Schematic copies beside extracted blocks.
     - medium
     - The top subcircuit stands alone in spice/polrail.spice. spice/blocks.inc lists the
       blocks for the benches.
     - Every bench includes spice/blocks.inc, and signoff drops the schematic copies of
       the drawn blocks. The model bench's decks include spice/polrail.spice alone beside
       $SIGNOFF_NETLIST.
   * - R19
     - Circuit faults planted in drawn blocks are not simulated.
     - medium
     - Circuit faults go into blocks that stay schematic, or into the schematic and the
       layout script together.
     - [[fault]] divider_no_c1 (a block that stays schematic), caught by row
       zero_tracking, and [[fault]] pass_double_length (the pass device drawn at 1.2 um),
       caught by row model_undershoot on the model characterised from it.
   * - R20
     - Early reads after a slower start.
     - medium
     - dc, step, testmode and reg print their figures only when the output has moved less
       than 0.5 mV over the 0.5 us before the read. step also checks the pull-up bias.
     - tests/cases dc_output_moving, step_output_moving, step_pullup_moving,
       testmode_output_moving, reg_output_moving.
   * - R21
     - The gate capacitor was over the MIM device limit (110 x 110 um).
     - low
     - The gate capacitor is now 4 pF, one 52 x 52 um device. The pull-up coupling is two
       70 x 70 um devices.
     - drc of the comp and ea layouts.
   * - R22
     - Test-mode dip at a crossing: vout_min 1.178 V at sf, 125 C, 3.0 V. Extracted, the
       exit dipped to 1.171 V at ss_cold, a signed corner: the pair's drain diffusion on
       n1a was three times that on n1, and both inputs fell 0.6 V in 20 ns.
     - medium
     - The push-pull gate drive holds the gate through the switch break. The pair's drains
       are shared by finger pairs so n1a and n1 carry equal diffusion, and the divider's
       and reference filter's capacitors are doubled in step, so the common-mode fall
       takes about 45 ns.
     - Rows testmode_vout_low and testmode_vout_high. Extracted core: at least 1.191 V at
       the signed corners, 1.190 V at the crossings (ss, 125 C, fast passives) and 1.193 V
       at sf, 125 C, 3.0 V (doc/crossings.md).
   * - R23
     - A falling supply starved the pull-up. vin from 3.6 to 3.0 V in 1 us at 10 mA took
       vout to 1.098 V at ss_cold. b6 followed vbp through rb6 (cf + cgs6), about 0.35 us,
       while cf held it to vout, so vin - b6 fell from 0.99 to 0.66 V and xm6 nearly
       turned off.
     - high
     - b6 sits on its own PMOS diode to vin (xm6r), fed from one bias unit through an NMOS
       mirror, so a supply step moves it with vin. cf still couples vout to b6 for the load
       step. One of the tail's four units moved to b6 (xm6t), so the first stage starts
       with the pull-up on a fast vin ramp.
     - Rows line_transient and line_transient_high (line bench, 3.6 to 3.0 V and back in
       1 us at 1 and 10 mA). Extracted core: 1.1953 to 1.2059 V, worst at ss_cold, against
       1.098 to 1.278 V before. The undershoot stays 101.5 mV at ss_hot. The quiescent
       current at tt rose from 285.9 to 315.2 uA (limit 350).
   * - R24
     - No power-on reset in the key logic. With rst_n high or floating at power-up, tm
       could start high and put the (+) input on the unbonded force pad.
     - high
     - The vin-domain vcore-good detector drives a new output por_n through a delay and a
       vcore-powered stage. The logic's flops reset on rst_n and por_n together, so por_n
       holds them clear while vin is absent or vcore is low and for 0.8 to 2.4 us after
       vcore reaches 0.6 V with vin present.
     - Rows por_vout_low, por_vout_high, por_switches_normal and por_hold (por bench, rst_n
       high from t = 0, flops started holding a full key or clear, vin first or vcore
       first). Row logic_reset_clear and tests/rtl count a tm that is not clear after a
       reset. With por_n tied high in a scratch copy the por bench entered test mode and
       vout fell to 0.6 V at tt.
   * - R25
     - A filtered tap puts a pole inside the loop: a slow RC between the string and the
       (-) input, meant to soften a change of range, is a pole near the loop's unity gain
       in both ranges.
     - high
     - No filter between the string and the (-) input. Each tap has its own transmission
       gate of four fingers (about 300 Ohm into the input's 0.2 pF). A change of range is
       shaped outside the loop: make before break, each switch's NMOS gate rising in a
       few ns and falling in about 0.4 us, so one switch always holds fb and the target
       jumps half way and glides. An attempt with both gates ramped slowly held fb behind
       tens of kOhm while both were half on, and vout rang at about 20 ns.
     - Rows phase_margin_0v90 (98.7 to 107.2 deg), unity_gain_0v90 (at least 9.16 MHz)
       and the 1.20 V rows, all read at fb behind the switch. Rows range_down_low
       (0.8992 V at least), range_down_settle (0.40 us at most), range_up_high (1.2769 V
       at most) and range_up_settle (0.76 us at most), range bench, 1 and 10 mA.
   * - R26
     - Switching Cc cannot restore wz/wt in the 0.90 V range: Cc cancels in
       wz/wt = 1/(beta Af gm1 Rz), and beta = 2/3 raises wt by 4/3.
     - high
     - Three series copies of xm16 go in parallel with it in the 0.90 V range, their
       gates following nb through a transmission gate, so Rc falls to 3/4 and tracks
       as before. The comp block is drawn with them.
     - Rows zero_tracking_0v90 (1.159 to 1.222) and zero_tracking (1.147 to 1.219).
       signoff/comp.toml row nulling_ratio (0.72, 0.70 to 0.80) on the extracted block.
   * - R27
     - With vsel high and vcore late, the 0.90 V range powers up at 1.20 V: the range
       channel holds the 1.20 V range while vcore is absent.
     - medium
     - Kept and stated: vout sits at 1.20 V until vcore is good and then changes down.
       The 0.99 V power-up row runs with vcore first, and the datasheet tells an
       integrator whose load must never see 1.20 V to bring vcore up first.
     - Row reg_power_up_peak_0v90 (reg bench, vin first, vcore at 10 us, vsel high):
       1.2011 V at most, limit 1.32, then 0.8999 to 0.9002 V at 1 and 10 mA. Row
       lshift_range_no_vcore (1, range latch driven either way with vcore absent).
   * - R28
     - Start-up loads did not scale: 120 Ohm and 1.2 kOhm draw 7.5 and 0.75 mA at 0.90 V.
     - low
     - 90 Ohm and 900 Ohm in the 0.90 V range.
     - Rows startup_peak_0v90 (0.9057 V at most, limit 0.99) and startup_0v90 (0.086 us
       at most), ramps of 1, 10 and 200 us.
   * - R29
     - The model held only on the judged 10 ns step: 22 to 27 mV low on 1 ns edges.
     - medium
     - The pass device's gate resistance is read from the pass device alone up to 1 GHz.
       Its body sits behind about 280 Ohm with about 5 pF, so on a fast edge the body
       effect arrives late. The model carries that inner body node, its couplings to the
       gate and vout against vgs, and the source current's remaining charge, all from the
       pass block run at the corner. xm6's drain overlap carries b6 into g. The model bench
       runs the 1 ns step on both sides.
     - Row model_agreement_fast_edge: 5.93 to 7.15 mV over the five corners (limit 15). Three attempts are recorded in
       doc/design-notes.md, Model.
   * - R30
     - The model's power-up was false: 1.332 V against 1.213 V at tt.
     - medium
     - n1 is clamped to the rails, and vin_on, the soft start's charge current and its
       lead over the (+) input, and the time constants are read from block runs at the
       corner. The model bench runs the startup bench's 1 us ramp into 1.2 kOhm on both
       sides.
     - Row model_power_up: 0.07 to 2.77 mV over the five corners (limit 15). Three attempts are recorded in
       doc/design-notes.md, Model.
   * - R31
     - The mismatch screen on the model could not fail.
     - medium
     - The record no longer claims a yield. It states that the screen checks the read's
       algebra on drawn amplifier offsets only.
     - doc/model-records.md, from ``make model-screen``.
   * - R32
     - The PSRR record was the model's while a transistor sweep existed.
     - low
     - The record takes the transistor sweep that psrr writes, and the model's column stays
       as a check with its error.
     - doc/model-records.md, from ``make model-psrr``. The datasheet's PSRR curve is the
       transistor sweep.
   * - R33
     - The model's undershoot row had no stated basis.
     - low
     - model_undershoot is 105 mV, the specification's 120 mV less the 15 mV agreement
       band, and its about text says so.
     - Row model_undershoot.
   * - R34
     - The datasheet's pair figure showed the withdrawn layout.
     - low
     - ``make datasheet`` runs ``make layout-png``, which redraws every layout plot from
       the GDS that ``make layout`` builds.
     - doc/layout_ea.png, redrawn from the current ea.gds.
   * - R35
     - The mirror's dummies sat on n1a (about 29 fF, and 24 um2 of extracted drain area
       that was n1a's Metal1).
     - medium
     - The dummies' gates and outer stripes are on vss. Their inner stripe is xm3's drain,
       so the schematic carries them as xm3d, off, on n1a.
     - Extracted netlist: the dummies' drain area on n1a is 1.14 um2. ea.toml's LVS.
   * - R36
     - Both ends of the pair's row were inn fingers, and xm2s shared the pair's well with
       unequal edges.
     - medium
     - Finger pairs A B B A B A A B, so both inputs see the same ends, and xm2s in a well
       of its own, so the pair's well edge is 3.35 um from the outer gates on both sides.
     - The centroid check (R38) and ea.toml's LVS. The layout fault ea_pair_gates_abab
       still applies and fails LVS.
   * - R37
     - C-only extraction gives tail no capacitance to the substrate.
     - low
     - The kit's Magic extraction deck has no well-to-substrate capacitance. From the
       kit's ddnwpsub card the two wells on tail add 55.6 fF at ss, 125 C.
     - testmode at ss_hot once with the well diodes added at tail: vout_min 1.1907 V
       against 1.1908 V without, pred_err_mv 0.104 both (doc/design-notes.md, Layout).
   * - R38
     - Nothing checked matching: an A A A A B B B B pair passes DRC, LVS and every bench.
     - medium
     - layout/centroid.tcl reads the pair's gate fingers from Magic's extraction of the
       built ea.gds and requires equal inn and inp centroids within 0.05 um.
     - ``make check`` (tests/run): 0.000 um on ea.gds, with known-answer, grouped,
       swapped, moved, missing-input and missing-file cases in tests/centroid.
   * - R39
     - Rows claimed at ff_cold never ran there, and the block configurations never ran
       it, where comp read 29.52 kOhm against 30.
     - medium
     - ff_cold is a locked corner, so accuracy, offset_read and read_time run there. The
       block configurations run it. The comp bench holds n1 with a diode copy of xm7 at
       its loop current instead of 0.8 V.
     - Rows accuracy (1.1909 to 1.2095 V at ff_cold), offset_read (at most 1.191 mV at
       ff_cold) and read_time at ff_cold. signoff/comp.toml: 19.95 to 25.43 kOhm over the
       five corners. ``signoff sim bench/crossings_comp.toml comp_block`` at the fifteen
       crossings: 20.34 to 24.32 kOhm, so the pending crossing row is closed.
   * - R40
     - flow.violations dropped density items by matching rule text.
     - low
     - The kit's density rules are excluded by name (AFil.g/g1, AFil.g2/g3, GFil.g, M1 to
       M5 .j/k, M1Fil to M5Fil .h/k, TM1.c/d, TM2.c/d), and their count is printed. The
       flow bench also runs the unit test and the reset test on the routed netlist with
       the kit's standard-cell models.
     - Stretch row flow_density_items (15, printed, with the names in its text). Rows
       flow_netlist_unit and flow_netlist_reset at 0.
   * - R41
     - The datasheet lacked what an integrator budgets with.
     - medium
     - doc/datasheet.tcl adds absolute maximum ratings, area, line and load regulation,
       quiescent current over every corner, gain margin, the largest extra output
       capacitance for 55 deg, the lowest rejection to 100 MHz, output noise from .noise,
       the vref source impedance and the model's validated range, each naming its bench
       and run. Each row's corners come from the configuration.
     - doc/datasheet.md.
   * - R42
     - On a fast vin ramp the loop ran without its Miller capacitor. b6 starts the first
       stage as vin rises, but the replica that biases xm16 ran from vbp alone, which
       stays within 0.8 V of vin until the bias core starts, so xm16 was off and vout
       rang between 0.3 and 1.0 V at about 50 ns through a 1 us ramp at ss_cold.
     - high
     - The replica's unit is split: one finger on vbp, one on b6, which sits at vbp once
       running. b6 is a port of ea and comp.
     - Row startup_peak_0v90: 0.9987 V at ss_cold, 1 us ramp, 900 Ohm before the fix
       (whole run on the extracted core), 0.9057 V at most after it. The 1.20 V range
       rang the same way under its 1.32 V limit.
   * - R43
     - The push-pull lifted the gate too late. At ss_hot the minimum fell 6.5 ns into the
       10 ns edge with the gate 3.6 mV under its start, so the undershoot was 101.3 mV
       (schematic; 102.3 mV extracted) against the 90 mV stretch row, and 92.8 mV at
       ff_hot. A gate held still gives 121.9 mV; 90 mV needs about 2.5 mS of drive from the
       droop into the gate within about 5 ns.
     - medium
     - The pull-up mirror (xm6, xm6r, xm6t, xm11b) at l = 0.5 um, widths and currents kept,
       so b6 carries about 90% of the droop and xm6 has twice the gm. That took the
       second stage's gain at wt and with it 1.5 times of the unity gain: cf from 14.7 to
       5.5 pF, Cc from 0.73 to 0.66 pF and xm16 from 1 to 1.15 um restore it. ea and comp
       are redrawn, and the comp block's bench now makes b6 as the ea does.
     - Rows undershoot_stretch and undershoot_stretch_0v90: 82.2 mV at ss_hot and 72.6 mV at ff_hot, 80.6 and 70.0 mV in the 0.90 V range (extracted core).
       Unity gain 6.61 (8.16 in the 0.90 V range) MHz at ss_hot, wz/wt 1.19 to 1.31 over both ranges, quiescent current 315.6 (322.0 in the 0.90 V range) uA at
       tt. Offset, 200-sample spread and loop gain before and after: doc/design-notes.md,
       Load-step droop.
   * - R44
     - A fast supply fall starved b6 and wound up the loop. vin 3.6 to 3.0 V in 100 ns at
       ss_cold and 10 mA took vout to 1.034 V and then to 1.278 V, out of its band for
       0.93 us (0.741 and 0.974 V in the 0.90 V range). b6 slewed at about 1.1 V/us on
       xm6s's 20 uA against cf, and n1 wound down to 0.01 V.
     - high
     - xm6r's current leaves b6 through a cascode (xcas) whose source is driven from vin
       by ck, equal to cf, so b6 follows vin on an edge of any speed within about
       ck/gm of xcas. A PMOS clamp on the cascode's source keeps a vin ramp up from
       turning it off for 0.5 us, which had raised the 0.90 V power-up peak to 0.991 V.
       Three more circuits were tried and dropped (doc/design-notes.md, Fast supply
       edges).
     - Rows line_transient_fast, line_transient_fast_high and their 0.90 V pair (line
       bench, tedge = 100n, 1 and 10 mA, every corner): 1.1654 to 1.2243 V and 0.8700 to 0.9226 V (extracted core), not met
       and listed in signoff/pending with the attempts. The 1 us rows hold (1.1968 to 1.2032 V and 0.8975 to 0.9029 V).
   * - R45
     - The datasheet gave a gain margin from the closed-loop ratio, not a return ratio,
       and left the tester load at sense and por_n's order unstated.
     - low
     - Gain margin withdrawn; sense needs 100 MOhm; por_n is not supply-good.
     - doc/datasheet.md.
