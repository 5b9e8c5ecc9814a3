polrail design review
=====================

The plan was reviewed before design by reading it against the requirements, read again for
cases the first round missed (S1, S2), and reviewed once more after the first cut landed,
with the schematic simulated at the signed corners and at crossings (R13 to R22). Each
finding below held for the design it was made on. The table gives its failing case, its
severity, the fix and the run or row that shows it now.

Runs are ``signoff run signoff/polrail.toml`` (every corner, mismatch where the row asks)
unless another command is named. ``make crossings`` runs ``bench/crossings.toml`` at the
fifteen crossing corners, and doc/crossings.md keeps its figures. Each figure says whether
it comes from the schematic or from the extracted core (ea, bias and comp drawn and
extracted, the rest schematic). Extracted figures are from revision 4a7b7d7, schematic
figures from revision 7982ec2.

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
