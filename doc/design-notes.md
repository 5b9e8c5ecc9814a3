# polrail design notes

## Regulation loop

The error amplifier (spice/ea.spice) is a PMOS pair (80 um / 1 um a side, gm/id about 15)
on a 20 uA tail, with an NMOS mirror load (12 um / 2 um) and an NMOS common-source second
stage (xm7, 72 um / 0.6 um) on a 240 uA PMOS load (xm6, 48 bias units, 384 um / 0.5 um). For no systematic
offset (Two-Stage CMOS Opamp lecture notes, Systematic Offset Voltage), xm7 has 20 times
the w/l of xm4 for 20 times its current, and the other 40 uA of xm6 flows in xm7b, a
separately biased copy. The pass device (spice/pass.spice) is one sg13_hv_nmos follower,
8000 um / 0.6 um in 800 fingers, body at vss. The divider (spice/divider.spice) is two legs
of six 2 um x 75 um rppd segments (58.7 kOhm a leg) with 0.40 pF across the upper leg and
0.25 pF at fb, so that r1 c1 = r2 (c2 + the pair's input).

Compensation (spice/comp.spice) is the triode nulling resistor xm16 (1 um / 1.15 um) with
Cc = 0.66 pF. Its gate sits at vgs12 + vgs13, where xm13 replicates xm7 at 1/40 of its
current and equal length, so vgs13 = vgs7 and veff16 = veff12 (one bias unit through xm12).
Rc gm7 is then a ratio of sizes and currents, and the zero wz = 1/(Cc (Rc - 1/gm7)) (same
notes, Compensating the 2-Stage Opamp) follows wt over process and temperature. A 4 pF
gate-node capacitor (xcg) holds the pass gate against the pass device's Cgs in the first
nanoseconds of a load step.

The ac bench measures the zero without reading device parameters. It runs the loop sweep,
then a second sweep with 1 A injected at the gate. Kirchhoff's current law at the gate in
both sweeps, gm7 v(n1) + (v(g) - v(n1)) Yc + v(g) YL = I, with YL unknown and
Yc = s Cc / (1 + s Rc Cc), leaves gm7 - Yc = 1 / (v(n1b) - v(gb) v(n1a) / v(ga)). The ratio
s Rc Cc is read across xm16 and Cc (at node nc), so the real and imaginary parts give gm7 and
Cc, and then Rc. At tt the measured gm7 is within 0.1% of the device's own gm on the
schematic.

The second stage is driven push-pull on a load step. xm6's gate (b6) sits on its own diode
to vin, xm6r (a twelfth of xm6, both 0.5 um long), and is coupled to vout by cf, 5.5 pF
(one 60.5 um MIM unit), about nine times the PMOS gate capacitance on b6. A droop lowers b6
by about 90% of itself and raises the pull-up current at once, and b6 relaxes back through
1/gm of xm6r. xm6r's 20 uA leaves b6 through a cascode, xcas (200 um / 0.6 um), over a long
NMOS mirror of one bias unit (xm6u into the stacked diodes xm6c and xm6d, four times over in
xm6s). A capacitor ck, equal to cf, drives the cascode's source nq from vin. A falling vin
draws ck dvin/dt out of nq, xcas takes that current from b6, and b6 follows vin against cf
instead of slewing on the mirror's 20 uA. A rising vin lets go of the same current, down to
none. A PMOS clamp on nq (xcl, gate at nb6, off at rest) stops a vin ramp up from lifting
nq by volts. xm7b's gate (a) sits on a copy of xm13's bias through 100 kOhm and is
coupled to vout by 2 pF, so the same droop turns xm7b off. Both act while the first stage
is still slewing, and both reverse on a release. In steady state xm6 carries twelve times
xm6r's 20 uA, and a equals na. One of the tail's four bias
units (xm6t) hangs on b6 rather than vbp, which matters only during power-up (see below).

A soft start takes the amplifier's target. xm2s, a quarter-width second (+) input device,
has its gate on vsoft, which is held at ground until the bias core runs (rst, the bias
block's start-up node) and then charges from a current that flows only while xm7 conducts.
While vsoft is below inp, the loop regulates vout to about twice vsoft. If vin is too low for
that, the loop drops out, xm7 turns off and vsoft stops, so the target never runs ahead of
what the loop can deliver. vsoft ends at vin, where xm2s is off.

Figures from the whole run of `signoff run signoff/polrail.toml` on 7893892, which the
README names (extracted core), at tt: loop unity gain 8.27 MHz at 10 mA, phase margin 95.7
to 97.5 deg (80.7 to 83.0 deg in test mode, beta = 1), wz/wt 1.21 to 1.22, undershoot
64.1 mV, release overshoot 63.0 mV, settling 43 ns, PSRR 60.7 dB at 100 kHz, quiescent
current 315.6 uA, and a pass-gate charge of 1.46 pC from 1 to 10 mA.

The reference input is filtered on chip (2 x 9.8 kOhm rppd and 0.73 pF). With the 10 kOhm
source of vref its time constant equals the divider's (r1 || r2)(c1 + c2 + the pair's
input), so inp and fb fall together when the divider is switched back in. In test mode
force enters ahead of that filter, fb follows vout through 32 kOhm, and the sense pad is fed
through 40 kOhm. The force pin wants a source of about 1 kOhm or less, as in the benches.

Failures met and fixed:

- The first undershoot was 139 mV at tt, with a 200 uA class-A pull-up. Cause: the pass
  device's Cgs (8.8 pF) dragged the gate down with vout, and the gate node's impedance at
  20 MHz was several hundred ohms. Even an ideal fixed gate gives 98 mV at tt and 122 mV
  at ss_hot, since 1 to 10 mA moves vgs by about n Ut ln 10 in weak inversion, so the gate
  has to rise during the 10 ns edge. Fix: xm6 coupled to vout (4 pF) and the 18 pF gate
  capacitor. Undershoot is now 90.6 mV at tt and 116.3 mV at ss_hot (signoff run).
- The nulling resistor first sat at 22 kOhm to put the zero at 1.2 times the measured
  unity gain. In test mode (beta = 1) the loop gain then had a flat part above 0 dB between
  the zero and the next poles, and the phase margin there was 7 deg; the test-mode read rang
  at 50 MHz. Cause: a zero at 1.2 wt gives a high-frequency plateau of 1/1.2 in normal mode
  and 1.67 in test mode, and the plateau only ends at the gate pole, the Rc C1 pole at n1 and
  the output pole. Fix: the gate capacitor brings p2 down next to the zero, xm7 shortened to
  0.6 um takes the n1 pole away, and Cc of 0.9 pF sets wt near 8 MHz. Test-mode margin is
  58 deg or more at every corner (row phase_margin_testmode).
- With the mirror load at 6 um / 1 um, sigma of vout over mismatch was 5.9 mV at tt. Cause:
  6 um2 of NMOS mirror area. Fix: 12 um / 2 um; sigma is now 2.4 mV. A 2 um long xm7 to match
  it slowed n1 and raised the undershoot to 117 mV at tt, so xm7 stays short.
- Leaving test mode pulled vout down. Cause: inp fell through the 10 kOhm source in about
  3 ns while fb fell with (r1 || r2)(c1 + c2), about 20 ns, and the full tail current drove
  the gate down. Fix: the on-chip reference filter above.
- Entering test mode dropped vout by 65 mV. Cause: tg_sense shared cout's charge with the
  tester's 10 pF on the sense pad, and the force path rose faster than fb. Fix: 40 kOhm in
  the sense path, force ahead of the reference filter, 32 kOhm in the tg_fbs path.
- The break between the two switch sets moved inp by 37 mV and fb by far less. Cause:
  channel charge of the four-finger switches. Fix: one finger (2.5 um) wherever tens of
  kOhm stand in series anyway; tg_div keeps six four-finger units.
- At ss_cold the AC operating point did not converge. Cause: the level shifter's latch at
  -40 C (see below). Fix: rshunt = 1e12 in the project's [spice] options.

- Power-up overshoot: a 10 us vin ramp at ss_cold peaked at 1.43 V and a 200 us ramp at
  1.39 V. Cause: the bias start-up leg stacked a diode, a long PMOS and the kick device's
  threshold above vgn, so at ss_cold the core did not start until vin reached 2.45 V. Until
  then the first stage was starved while the pull-up lifted the gate, so vout followed vin.
  On 1 us ramps a second cause remained once the core started early: the first stage came
  out of dropout with n1 far below its operating point and took 100 to 300 ns to turn xm7
  on, while vin still rose at up to 3 V/us. Fix: the start-up pull-up is one long PMOS gated
  by vgn, so the core runs from 1.6 V of vin at ss_cold, and the soft start described above
  keeps the loop out of dropout. In the whole run at the time, the peak was at most
  1.207 V (startup_peak, ff_hot, 1 us ramp, 1.2 kOhm). `make startup-ms` runs 1 and 10 ms
  ramps at the five signed corners into both loads, and they peak at 1.1997 to 1.2000 V.
- Undershoot margin: 116.8 mV at ss_hot against 120 mV. Cause: within the 10 ns edge the
  gate first fell, pulled by the pass device's Cgs as vout dropped, and the pull-up boost
  from 4 pF of coupling was too weak to lift it. A larger coupling capacitor alone bought
  8 mV. Removing the 18 pF gate capacitor did not help, and doubling or halving the pass
  device moved the undershoot by a few millivolts only. Fix: 14.7 pF of coupling to xm6's
  gate, 48 bias units in xm6, the xm7b branch coupled to vout, and a 4 pF gate capacitor,
  which was the best of 0, 4, 9.6 and 18 pF. Undershoot at ss_hot is now 100.4 mV (signoff
  run on the schematic).
- The step bench flattered the undershoot by about 8 mV. Cause: it stepped at 4 us, while
  b6 still lagged vbp by up to 140 mV after power-up (cf had to charge through 100 kOhm,
  and vbp itself sagged while it supplied that charge), so xm6 was overdriven. Fix: rb6 is
  one 20 kOhm segment, the step starts at 8.5 us, and its figures are printed only once the
  output and b6 have moved less than 0.5 mV over the 0.5 us before the step.
- A falling supply starved the pull-up. vin from 3.6 to 3.0 V in 1 us at 10 mA took vout to
  1.098 V at ss_cold and 1.176 V at ss_hot, and the rising edge took it to 1.278 V at
  ss_cold (bench line). Cause: b6 was fed from vbp through 20 kOhm, so the current that the
  coupling capacitor needs to follow vin (14.7 pF at 0.6 V/us, about 9 uA) flowed into vbp,
  the bias block's 5 uA diode node. vin - vbp fell from 0.98 to 0.73 V and b6 lagged
  further behind it, so xm6 and the tail lost current together. n1 fell to 0.04 V and g
  still fell. Fix: b6 on its own diode xm6r to vin, with 20 uA (twice the capacitor's
  current, so xm6r never turns off), and rb6 removed. The line row now holds at every
  corner with at most 6 mV of deviation, and the load step did not move (table below).
- The first cut of that fix overshot on power-up: a 1 us ramp into 120 Ohm at ss_cold peaked
  at 1.392 V. Cause: with rb6 gone, the capacitor's charging current on the vin ramp (about
  44 uA) flowed through xm6r alone, so xm6 pulled the gate up 12 times harder while the
  bias core had not yet started and the first stage was starved (R13's failure). Before,
  the same current had dragged vbp down and so started the tail early. Fix: one of the
  tail's four units (xm6t) moved from vbp to b6, so that current starts the first stage
  along with the pull-up, and the soft start holds the gate. A resistor from vbp to b6
  kept beside xm6r fixed the peak too, but gave back the line figure (50 mV at ss_cold).

  Extracted core, before (rb6 from vbp) and after (xm6r, xm6t), from `signoff sim
  signoff/polrail.toml line|step|ac --corner ...`. Line figures are the worst of 1 and
  10 mA. Before, the ss_cold and ss_hot line figures would be voided, since the output was
  still moving (3.9 and 0.6 mV) 2 us after the falling edge; their raw extremes are given.

  | figure | corner | before | after |
  |---|---|---|---|
  | line, lowest and highest vout | tt | 1.1507, 1.2526 V | 1.1961, 1.2037 V |
  | | ss_cold | 1.0978, 1.2777 V | 1.1953, 1.2059 V |
  | | ss_hot | 1.1759, 1.2219 V | 1.1954, 1.2045 V |
  | | ff_hot | 1.1942, 1.2061 V | 1.1966, 1.2027 V |
  | | ff_cold | 1.1364, 1.2644 V | 1.1966, 1.2029 V |
  | | sf, 125 C, 3.0 V (bench/crossings.toml) | | 1.1960, 1.2035 V |
  | undershoot, overshoot, settling | tt | 79.5 mV, 70.2 mV, 36 ns | 79.3 mV, 69.0 mV, 39 ns |
  | | ss_hot | 101.5 mV, 90.7 mV, 55 ns | 101.5 mV, 89.6 mV, 61 ns |
  | phase margin, unity gain, wz/wt (1 and 10 mA) | ss_hot | 110.9 and 113.8 deg, 7.71 and 7.58 MHz, 1.071 and 1.096 | 110.4 and 113.1 deg, 7.56 and 7.49 MHz, 1.080 and 1.099 |
  | | ff_hot | 106.2 and 109.7 deg, 11.00 and 10.82 MHz, 1.092 and 1.118 | 106.5 and 109.9 deg, 10.99 and 10.86 MHz, 1.079 and 1.098 |

  The power-up peak is now at most 1.2065 V (ff_hot, 1 us into 1.2 kOhm; ss_cold and
  ff_hot run), the quiescent current at tt 315.2 uA (before 285.9 uA, the extra 20 uA of
  xm6r and 5 uA of xm6u), test-mode vout 1.1908 to 1.2223 V at ss_hot, and the model
  bench at ss_hot 94.8 mV against 101.5 mV on the transistors.
- With the push-pull gate drive in place the unity gain fell to 5.1 MHz at ss_hot and wz/wt
  rose to 1.7. Cause: the xm6 and xm7b coupling paths load the gate node, so the second
  stage's gain at wt falls and with it the Miller multiplication of Cc. Fix: Cc from 0.90 to
  0.73 pF and xm16 from 1.25 um to 1 um wide. In the whole run at the time (extracted
  core) the unity gain was 7.49 MHz at ss_hot, and wz/wt 1.07 to 1.14 at every corner and
  load.
- With the pull-up mirror at l = 0.5 um (xm6, xm6r, xm6t and xm11b, widths and currents
  kept) the undershoot fell to 77.9 mV at ss_hot, but the unity gain fell to 4.74 MHz there
  and wz/wt rose to 1.76 to 1.89 (schematic). Cause: b6 then follows about 95% of vout above
  a few MHz, so xm6 acts at wt as a conductance of about 0.8 gm6 from vout into the gate
  node. The second stage's gain at wt falls towards 1, and with it the Miller multiplication
  of Cc. A smaller Cc restores wt but raises wz by as much, so only a larger Rz or a weaker
  b6 path moves wz/wt. Fix: cf from 14.7 to 5.5 pF, which weakens the b6 path at wt while the
  droop still carries about 90% onto b6, Cc from 0.73 to 0.66 pF, and xm16 and its copies
  from 1 to 1.15 um, which leaves the comp block's nulling resistance at 21 to 28 kOhm
  against its 30 kOhm row. The levers tried are in the table under Load-step droop below.
- The b6 cascode's capacitor lifted the power-up peak in the 0.90 V range to 0.9909 V (ff_cold,
  1 us ramp, 900 Ohm, schematic) against 0.99 V, and the start-up time at ss_cold to 3.1 us.
  Cause: on a vin ramp up ck carried nq up with vin, xcas was off until xm6s had pulled nq
  back, about 0.5 us after the ramp, so the pull-up had no bias through the ramp's end, n1
  wound down to 0 V, and when xcas came back the pull-up drove the gate with xm7 off. Fix:
  the clamp xcl on nq, a PMOS with its gate at nb6 that is off at rest (0.3 V of source-gate
  voltage) and conducts once nq is about 0.7 V above its rest. The peak is 0.9021 V
  (schematic) after it.
- The comp block's own bench read 7.9 kOhm at ff_cold against its 10 kOhm row once xm11b
  was 0.5 um long. Cause: the bench tied the block's b6 port to vbp, which had been right
  while xm11b was a copy of the bias unit; at 0.5 um with the gate at vbp's voltage xm11b
  carried several times its half unit and nb rose. The layout and the schematic agreed
  within 0.4%. Fix: the bench makes b6 as the ea does, from one bias unit into an l = 0.5 um
  PMOS diode on vin. It reads 21.2 to 28.2 kOhm, and the ratio 0.713 to 0.718.
- The model bench stopped at ff_hot in the 0.90 V range with "no crossing": the soft-start
  lead sweep at the deepest step (fb 0.3 V below its rest) never reached the operating
  point's first-stage current, because vsoft started at 0.1 V. Fix: the sweep starts at
  0 V. The other corners' parameters did not move.

Open:

- The four 100 ns line-edge rows (line_transient_fast, line_transient_fast_high and their
  0.90 V pair) are missed after the attempts under Fast supply edges, and stand in
  signoff/pending with their best figures.
- Quiescent current at tt is 315.6 uA (322.0 uA in the 0.90 V range), under the 350 uA
  limit but above the 280 uA planned, because of the extra 40 uA in the second stage and
  the 25 uA of the pull-up's own bias.

### Load-step droop

At ss_hot the minimum falls about 6.5 ns into the 10 ns edge. A gate held still gives
121.9 mV there (the body effect helps as vout falls), so the droop is set by how fast it
turns into gate current. With an ideal drive proportional to the droop, 90 mV needs about
2.5 mS within about 5 ns. The pull-up mirror at l = 0.5 um gives xm6 twice the gm for a
quarter of its gate, so b6 carries 95% of the droop with cf at 14.7 pF (about 90% at the
5.5 pF kept), which is that drive. The rest of the work was to give the loop back its unity
gain and zero.

Each lever was tried alone or on the previous row, with step and ac at ss_hot and ff_hot
(`signoff sim ... --schematic` on scratch copies), schematic unless marked.

| lever | undershoot ss_hot / ff_hot (mV) | unity gain ss_hot (MHz) | wz/wt, 10 mA | kept |
|---|---|---|---|---|
| before (extracted) | 102.3 / 92.8 | 7.13 | 1.16 to 1.22 | |
| pass device 12000 or 16000 um (R43's runs) | 102.5 or 105.2 at ss_hot | | | no |
| Cg 2 or 8 pF, cf doubled, 100 pF of cout (R43's runs) | 99.7 to 105.6 at ss_hot | | | no |
| second stage at 1.5 times its current (R43's runs) | 90.0 at ss_hot (Iq 434 uA at tt) | | | no, Iq |
| pull-up mirror at l = 1 um | 88.9 / 79.5 | 5.69 | 1.47 to 1.55 | no |
| pull-up mirror at l = 0.7 um | 83.4 / 74.0 | 5.15 | 1.63 to 1.73 | no |
| pull-up mirror at l = 0.5 um | 77.9 / 68.3 | 4.75 | 1.77 to 1.89 | yes |
| and Cc 0.60 pF, xm16 1.15 um | 77.8 / 68.3 | 5.73 | 1.54 to 1.65 | no |
| and Cc 0.50 pF, xm16 1.15 um | 77.8 / 68.3 | 6.48 | 1.62 to 1.75 | no |
| l = 0.5 um, cf 7.35 pF, xm16 1.15 um | 79.9 / 70.7 | 5.75 | 1.27 to 1.40 | no, unity gain |
| l = 0.5 um, cf 3.7 pF, Cc 0.60 pF, xm16 1.15 um | 83.5 / 74.7 | 7.79 | 1.13 to 1.29 | no, droop |
| l = 0.5 um, cf 5.5 pF, Cc 0.66 pF, xm16 1.15 um | 81.2 / 72.0 | 6.56 | 1.22 to 1.36 | yes |
| and the b6 cascode of the next section | 82.3 / 73.4 | 6.71 | 1.19 to 1.32 | yes |
| and xm7b at half its current, to pay for 20 uA more in the cascode | 86.6 / 77.6 | 7.57 | 1.06 to 1.19 | no, droop |
| whole run of 7893892 (extracted) | 82.2 / 72.6 (0.90 V: 80.6 / 70.0) | 6.61 (0.90 V: 8.16) | 1.19 to 1.27 (0.90 V: 1.22 to 1.31), every corner, 1 and 10 mA | |

Short devices in a mirror match worse and have more output conductance, so three figures
were read once, outside CI, against the circuit before the change (schematic, `signoff sim`):

| figure | before | after |
|---|---|---|
| amplifier offset as a 0.6 V buffer (ea_block, systematic), five corners | 0.002 to 0.259 mV | 0.019 to 0.278 mV (extracted 0.023 to 0.283 mV) |
| output, mean +/- 3 sigma of 200 mismatch samples, tt, 3.3 V, 1 and 10 mA, 1.20 V | 1.1911 to 1.2083 V | 1.1911 to 1.2084 V |
| the same in the 0.90 V range | 0.8934 to 0.9064 V | 0.8935 to 0.9064 V |
| quiescent current, tt, 10 mA | 316.5 uA | 316.6 uA |
| DC loop gain, lowest over the corners, loads and ranges (ac) | 58.6 dB | 59.2 dB (59.2 dB extracted, in the whole run) |

xm6 at 0.5 um against xm6r at 0.5 um keeps its ratio, and xm6t and xm11b are mirrors of the
same diode, so the short length moves the offset and the spread by little.

### Fast supply edges

vin from 3.6 to 3.0 V in 100 ns at ss_cold and 10 mA took vout to 1.0356 V and then to
1.3107 V on the circuit above without the cascode (0.7416 and 1.0074 V in the 0.90 V range,
schematic). Over tt, ss_cold, ss_hot and ff_cold at 1 and 10 mA it reached 1.0356 to
1.3163 V (0.7416 to 1.0133 V). cf needs cf dvin/dt, 33 uA at 6 V/us, to keep b6 a fixed
distance under vin, and xm6s gave it 20 uA, so vin - b6 fell, xm6 let go, the loop wound
n1 down to nothing, and when b6 caught up the pull-up drove the gate with xm7 off. An ideal current source of
5.5 pF times dvin/dt into b6 (a scratch deck with a controlled source) holds vout within
1.1912 to 1.2081 V (0.8935 to 0.9067 V) at ss_hot, so a sink or source of exactly that
current, without lag, is what the rows need.

Rows line_transient_fast and line_transient_fast_high (and their 0.90 V pair) read the line
bench at tedge = 100n. Attempts, schematic unless marked, worst of the corners run:

| attempt | 1.20 V range (V) | 0.90 V range (V) | Iq at tt | kept |
|---|---|---|---|---|
| none (above) | 1.0356 to 1.3163 | 0.7416 to 1.0133 | | |
| 1. a PMOS mirror from b6 (diode and 3 x copy at 1.25 uA) whose gate ck (2.2 pF) pulls down with vin | 1.0771 to 1.3042 | 0.7819 to 1.0048 | | no: referred to b6, it acts only on the tracking error, as xm6 itself does |
| 2. cascode xcas under b6 with ck on its source (kept circuit), ck 4.5 to 10 pF, xcas 16 um / 1 um to 400 um / 0.6 um | 1.1639 to 1.2244 at ck 5.5 pF, 200 um / 0.6 um | 0.8690 to 0.9224 | 317 uA | yes |
| 3. 20 uA more standing current in the cascode (40 uA, so a rising edge never turns it off) | 1.1724 to 1.2207 | 0.8767 to 0.9190 | 338 uA (344 uA at 0.90 V) | no: still short, Iq 6 uA under its limit |
| 4. the cascode's gate driven from nq by a one-transistor gain stage (regulated cascode), 0.2 or 1 pF on its gate | 1.1505 to 1.3515 | 0.8601 to 1.0432 | | no: rings |
| 5. a rising-edge path: ck2 (3 or 5.5 pF) into an NMOS diode, mirrored to vin and into b6 | 1.1555 to 1.2394 | 0.8621 to 0.9430 | 314 uA | no |
| 6. 8 pF of gate capacitor, or a bypass on the cascode's gate | no better | | | no |
| the kept circuit, whole run of 7893892 (extracted) | 1.1654 to 1.2243 | 0.8700 to 0.9226 | 315.6 uA (322.0 uA at 0.90 V) | |

The cascode turns the 100 ns edges from a 165 mV excursion into one of about 35 mV, and
the 1 us edges stay at 1.1968 to 1.2032 V (0.8975 to 0.9029 V). What remains has two
causes. nq must move by the change in xcas's gate-source voltage before ck's current
reaches b6, about ck/gm of xcas (10 ns), so
b6 lags at each edge's start and overshoots at its end. And on a rising edge ck's current
(33 uA) exceeds the cascode's 20 uA, so xcas turns off and b6 is pulled up by xm6r alone,
70 mV behind vin. The four rows stand in signoff/pending with these figures. Meeting them
needs a sink that can also source, at the present quiescent current.

## Test-mode logic

rtl/polrail_tm.sv takes a 16-bit key (16'hB4E1) on tdi, msb first, on the first 16 rising
edges of tck after reset. A 5-bit counter stops at 16, a flag holds "all bits so far
match", and tm is set on the 16th edge only if the flag and the last bit agree. A miss locks
the logic out until the next reset; clocks after the 16th do nothing, so there is no sliding
window. The flops are cleared asynchronously by rst_n AND por_n: rst_n is the tester's
reset and por_n the regulator's power-on reset (the top's por_n port, see Level shifter and
switches), so after any power-up test mode stays off until a full key is clocked in,
whatever rst_n does and whatever state the flops come up in. tm_b is the complement of the
tm flop, so the two switch together. Seven flops in all.

| port | dir | meaning |
|---|---|---|
| tck | in | tester clock, 10 MHz |
| tdi | in | key data, sampled on the rising edge of tck |
| rst_n | in | tester reset, asynchronous, active low |
| por_n | in | power-on reset from polrail's por_n, asynchronous, active low |
| tm, tm_b | out | test-mode request and its complement, to polrail |

Build and unit test, from the project root:

    iverilog -g2012 -o build/rtl/polrail_tm.vvp rtl/polrail_tm.sv
    tests/rtl/run.sh

The co-simulation harness bench/tm_logic.inc runs the RTL in ngspice through d_cosim
(Icarus, `simulation="ivlng"`), reads tck, tdi, rst_n, por_n and vcore at 0.6 V, and drives
tm and tm_b through two sg13_lv inverters on vcore and 2 kOhm each, so both pins are low
while vcore is absent. The RTL sits inside bench/tm_harness.sv (build/rtl/tm_harness.vvp,
made by `make rtl`). Its inputs are unknown until vcore first reads high. At that moment
the flops take a start state, set by the subcircuit's parameter start (1: a full key taken
and tm set, the default; 0: all clear), and only then do the pins' levels reach the RTL.
A reset held low at power-up therefore arrives as a falling edge and clears the flops, as
the level would on silicon, and a reset that is not held leaves the start state in place.
The harness forces the RTL's own flops (cnt, ok, tm) by name, so a change of those names
must be carried into it.

Failures met and fixed:

- Both harness outputs stayed low for the whole run with rst_n low from t=0. Cause: the
  Icarus shim sets every RTL input to 0 before the processes start, so the falling edge of
  rst_n is never seen; the flops stay x, and the shim reports only changes, so d_cosim kept
  its initial zeros. Fix: a 1 ns power-on pulse ORed into the RTL's rst_n, whose falling
  edge applies the reset.
- At the operating point both pins sat at vcore (test mode on). Cause: d_cosim starts its
  outputs at 0 and runs no RTL before the first time step, and a 0 into each inverter gives
  a high pin. Fix: the power-on pulse, delayed by 1 ns, forces the reset levels (tm 0,
  tm_b 1) into the output bridges until the RTL outputs are known.
- The unit test flagged x on clean outputs. Cause: Icarus 13 returns 1 for $isunknown of a
  concatenation. Fix: test each output on its own.
- The 1 ns power-on pulse above reset the flops in every run, so no bench could show a
  power-up with rst_n high: the pulse stood in for a power-on reset that the circuit did
  not have. Fix: the pulse and the forced output levels are gone; the harness makes the
  inputs unknown until vcore is up and starts the flops in a chosen state, and the reset
  now comes from por_n (the power-up bench below).
- Four copies of the logic in one deck failed: ngspice's Icarus shim runs one simulation
  a process, and every d_cosim instance after the first got no ports ("This VVP simulation
  has already run and can not be reused"). Fix: the power-up bench runs one copy, and its
  four cases (vin or vcore first, flops started either way) are four runs.

### Power-up with rst_n high

bench/por.sp powers the whole circuit with rst_n at 1.2 V from t = 0, tck and tdi low, the
force pad unbonded (1 pF and 1 GOhm) and a 1.2 kOhm load. With vcore_first = 0, vin ramps
in 5 us and vcore from 8 to 9 us; with vcore_first = 1, vcore ramps in 1 us and vin from 1
to 6 us. start sets the flops' state at power-up. The bench prints the lowest output from
1 us after both supplies are up, the highest over the whole run, whether nrm stayed above
90% of vin and tst below 10% over the same window (por_normal, 1 = held), and por_hold_us,
the time from vcore reaching 0.6 V to por_n reaching 0.6 V, both read as the logic's pins
are. The rows por_vout_low (1.176 V), por_vout_high (1.32 V), por_switches_normal and
por_hold (at least 0.2 us) hold it at every corner. bench/por_meas.inc is tested by the
tests/cases/por_*.sp decks.

From `signoff sim signoff/polrail.toml por --corner tt,ss_cold,ss_hot,ff_hot,ff_cold -j 2
--out build/sim/por`, on the extracted core. Both start states give the same figures.

| corner | vout, vin first | vout, vcore first | switches normal | por_hold, vin first | por_hold, vcore first |
|---|---|---|---|---|---|
| tt | 1.1998 to 1.2027 V | 1.1994 to 1.2027 V | 1 | 1.00 us | 1.98 us |
| ss_cold | 1.1999 to 1.2033 V | 1.1995 to 1.2033 V | 1 | 1.77 us | 2.39 us |
| ss_hot | 1.2000 to 1.2031 V | 1.1995 to 1.2031 V | 1 | 1.33 us | 2.07 us |
| ff_hot | 1.1998 to 1.2027 V | 1.1994 to 1.2027 V | 1 | 0.76 us | 1.73 us |
| ff_cold | 1.1997 to 1.2031 V | 1.1993 to 1.2031 V | 1 | 0.77 us | 1.85 us |

At the crossing ss, -40 C, 3.6 V (`signoff sim bench/crossings.toml por testmode --corner
ss_cold_3v6 --samples 0 -j 2`), where the delay is longest, por_hold_us is 2.15 us either
way and vout stays within 1.1994 to 1.2040 V. The testmode bench's key starts at 6 us, about
2.6 us after por_n lets go there, and its read is unchanged (pred_err_mv 0.11, t_read_us
5.18). A bench that clocks a key must leave por_n that long after vcore is up.

With por_n cut from the logic (the logic's por_n pin tied to vcore in a scratch copy of the
deck, not kept) and the flops started with a full key, the same bench at tt entered test
mode at power-up and vout fell to 0.597 V (vin first) and 0.673 V (vcore first), with the
switches in test; started clear, it stayed normal. The case is caught by the start state,
not by the harness.

## Logic bench

tests/logic/tb_logic.sv runs rtl/polrail_tm.sv with the real-number model (model/polrail.sv)
behind it, tm and tm_b driving the model's switches. The supplies and inputs are those of
the test-mode bench: vin 3.3 V, vcore 1.2 V, vref 0.6 V, force 1.20 V (driven before entry)
and a 1 mA load. tck runs at 10 MHz with tdi changed 5 ns after each falling edge. Every
failed check adds one to a count, and the bench prints `bench_failures = N` as its last line,
only when it has run to its end. The logic's por_n comes from the model's por_n output, as
the chip will wire it. tests/logic/tb_reset.sv is the reset test and prints
`reset_unknowns = N` and `reset_not_clear = N`. tests/logic/run.tcl compiles both with
`iverilog -g2012`, runs them, and prints the three lines (signoff's command bench logic).
It exits non-zero when a compile or a run fails or a line is missing, and then prints no
figure for that testbench. `-logic FILE` (repeated) puts other sources in place of the RTL,
such as the routed netlist with the cell models, and `-top tb_reset` runs one testbench.

Alongside its own checks the bench holds tm, at every nanosecond, to the key rule written
plainly: tm rises when the first 16 bits after reset equal the key. It also holds tm_b to
the complement of tm, allows no unknown after the first reset, and keeps vout within
1.176 to 1.32 V through each sequence. A level is read once vout and sense have both stayed
within 20 uV over five reads 100 ns apart.

| sequence | logic must | model must |
|---|---|---|
| right key | enter on the 16th edge, not before, and stay in through further clocks | keep vout in band through entry, read and exit |
| offset read | | give sense equal to vout within 0.1 mV, and sense - force within 1 mV of vout/2 - vref read in normal mode before entry |
| offset read with the model's vos raised by 3 mV | | move the read by 3 mV (within 0.3 mV) |
| exit by rst_n, tck held high or low | drop tm within 1 ps | bring vout back within 1 mV of its level before entry |
| after exit, force at 0 V and vref 10 mV up | | follow vref alone (vout up 20 mV within 1 mV) and leave sense at its held value |
| every single-bit error, 8 random wrong keys, 0000, ffff | stay out, and stay out for a right key that follows without reset | |
| 1 to 15 bits, then idle | stay out, and after a reset let the remaining bits stay out and a full key enter | |
| 1 to 8 extra leading bits (0 or 1), then the key twice | stay out | |
| 2 ns pulses on tdi in each phase of tck | ignore them | |
| a 2 ns pulse on tck before clock 1 to 16 | count it as an edge | |
| a 2 ns reset pulse with tck held high | drop tm, then accept a right key | |

The 1 mV read tolerance is 2 mV at vout, since the tester predicts vout as 2 (vref + read),
which is half the 4 mV prediction error allowed on the transistors. The model's typical
offset is near zero, so the bench raises the model's vos (the offset that a screen sets) by
3 mV for one more read. The read must move by 3 mV and still agree with the normal output.
Only the size of the move is checked, because the sign follows the model's convention for vos.

A pulse on tdi that ends before the rising edge of tck is never sampled, so the key still
enters. A pulse on tck is a clock edge to the logic, which has no filter. During the key it
shifts one bit more and the key then fails, except where the pulse itself samples the last
bit of a right key as the 16th edge. In test mode or after a lockout it changes nothing. A
glitch on tck can therefore lock a right key out, but it can never let a wrong one in or drop
test mode, and a reset recovers.

The reset test has two groups of nine copies of the logic that see their first reset with
tck and tdi each at x, 0 or 1 before any clock, one group reset by rst_n with por_n high and
one by por_n with rst_n high, and one copy with the model behind it that gets 200 trials of
random tck and tdi (x and z included, fixed seed, a right key in about one trial in four)
before each reset by rst_n, por_n or both. tm and tm_b are sampled at the falling edge of
the reset, while it is held with tck and tdi moving, and after its release before any
clock. A real output counts as unknown when it is not a finite number. A known tm that is
high, or a known tm_b that is low, counts in reset_not_clear (row logic_reset_clear, at
most 0). The run stops with an error if no trial reached test mode before its reset.
tests/logic/test_run.tcl runs the reset test on tests/cases/logic_reset_sets_tm.sv, a copy
of the logic whose reset sets tm, and requires a non-zero reset_not_clear with no unknown.

With the model at its typical parameters, `tclsh tests/logic/run.tcl` gives
bench_failures = 0 (391 checks), reset_unknowns = 0 and reset_not_clear = 0 (1455 samples,
54 trials in test mode before their reset). vout stays within 1.1938 to
1.2029 V in every sequence, and the read moves by -2.97 mV when vos is raised by 3 mV. The
two testbenches take about 2.5 minutes of one core, nearly all of it in the model's 50 ps
steps.

The planted fault tests/faults/tm_sliding_window.patch compares the key with a shift
register at every edge. The bench catches it (bench_failures = 55) through the right key
after a wrong one, the shifted keys and a tck pulse before the first clock.

Failures met and fixed:

- A sense still driven in normal mode passed the exit checks. Cause: with a zero offset and
  force at twice vref, vout hardly moves on exit, so a sense that follows vout stays at its
  held value. Fix: after exit the bench releases force and raises vref by 10 mV, so vout
  moves by 20 mV while sense must not.

## Bias

spice/bias.spice is a beta multiplier: xm1 (sg13_hv_pmos 40u/1u, ng=4) diode-connected, four
copies of it (xm2a-d) with xrb (rppd 2u x 125.75u, about 16.3 kOhm) in their common source,
and a 1:1 NMOS mirror (xm3, xm4, 4u/4u) below. xm1 runs at 5 uA, the current density of the
input pair (80u/1u at 10 uA), so the pair's gm tracks 1/rb. xm5 copies xm4 into the unit
diode xm6 (8u/2u, ng=2), whose gate is vbp. Start-up: xm7 (0.5u/40u, gated by vgn) pulls ns
up while vgn is low, and xm9 then feeds current from vg into vgn. Once the core runs, xm8 (a
copy of xm4) holds ns near 0 and xm9 is off with vgs of about -0.9 V. ns is also a port: it
holds the amplifier's soft start at zero until the core runs.

bench/bias.sp ramps vin in {tramp} (1 us default), then in 200 us, with 40 unit gates on
vbp, and reads the unit current, the block's supply current, the start-up time, the drop
across rb and ns. Figures from `signoff run signoff/polrail.toml` on the schematic:

| corner | iunit_ua | ibias_ua | t_start_us (1 us ramp) | vrb_mv | ns_mv |
| --- | --- | --- | --- | --- | --- |
| tt | 5.00 | 15.32 | 0.35 | 79.1 | 14.0 |
| ss_cold | 3.51 | 10.79 | 0.70 | 60.7 | 11.5 |
| ss_hot | 5.91 | 17.81 | 0.32 | 106.0 | 7.1 |
| ff_hot | 7.55 | 22.92 | 0.25 | 109.6 | 14.6 |

On the 200 us ramp the unit current is within 2% of its final value before vin reaches
90% at every corner (printed as t_start_slow_us = 0.001). With the earlier device-parameter
reads, gm of xm1 times rb was 1.23 to 1.24 over the corners (xm1 in moderate inversion,
gm/id about 15 /V), so the unit current moves (3.5 to 7.5 uA) and the pair's gm does not.
That figure is no longer printed, because extracted devices are renumbered and the bench
reads only node voltages and source currents.

Failures met and fixed:

- With the 4x devices' body at vin, gm*rb came out at 0.83 and rb at 10 kOhm. Cause: the
  drop across rb reverse-biases their body, and with n about 1.5 the threshold shift ate a
  third of the 4:1 gate-voltage difference. Fix: the four devices sit in their own n-well
  tied to vs; gm*rb is now 1.24 and flat over corners and temperature.
- A start-up pull-up of 0.5u/40u with its gate at vss drew 1.15 uA for good. Cause: full
  vin on its gate. Fix: gate on vgn and a diode-connected twin (xm10) in series, so once
  the core runs each sees about half of vin - vgn: 44 nA at tt, 105 nA at ff_hot.
- Forcing vg = vgn = 0 with vs at vin as an initial state stopped ngspice at the first step
  (timestep too small). Cause: numerics of that unphysical state, not the circuit; with a
  10 ps first step it starts like every other state tried.
- At ss_cold the core did not start until vin reached 2.45 V. Cause: the start-up pull-up
  (the diode xm10 in series with xm7) and the kick device xm9, whose source sits at vgn,
  stacked three thresholds. Fix: xm10 is gone and xm7 is 40 um long, so ns rises with vin
  and the core starts from 1.6 V. xm7 now draws up to 0.6 uA once the core runs, and the
  block takes 22.9 uA at ff_hot against its 25 uA row.

## Level shifter and switches

**tgate.** One NMOS (2.5 um a finger, 0.6 um, body at vss) carries the switch; a unit of
four fingers is 10 um wide, and the switches in series with tens of kOhm use one finger. The PMOS
(2 um / 0.5 um, body at vin) is kept small. Its source never rises above 1.3 V, and with
its body at vin it stays off there, so it adds leakage and gate load but no conductance.
tg_div is six tgates in parallel. Unit on-resistance, gate at vin:

| corner | node 0 V | node 0.6 V | node 1.2 V | six in parallel, 0 V |
|---|---|---|---|---|
| tt, 3.3 V, 27 C | 192 ohm | 232 ohm | 324 ohm | 32 ohm |
| ss, 3.0 V, -40 C | 163 ohm | 203 ohm | 328 ohm | 27 ohm |
| ss, 3.0 V, 125 C | 308 ohm | 407 ohm | 675 ohm | 51 ohm |
| ff, 3.6 V, 125 C | 237 ohm | 283 ohm | 369 ohm | 40 ohm |

The hot slow corner sets N. Four units would be enough at ss -40 C (41 ohm) but give 77 ohm at
ss 125 C. Six units meet 60 ohm at every corner. Off leakage of one unit at ff, 3.6 V, 125 C,
with 1.2 V across: 0.24 nA into the 0 V side (0.17 nA with the other side at 1.2 V). Gate
load is about 18 fF on en and 2 fF on en_b.

**lshift.** A cross-coupled shifter: xmn1 and xmn2 (4 um / 0.45 um) are driven by tm and tm_b
and fight weak loads (0.5 um / 2 um). It flips with 0.8 V on tm at ss, -40 C, 3.6 V
(0.7 V at fs), which leaves about 0.28 V of margin at vcore = 1.08 V. The request goes to
test only while y is high, x is low and vcore is good (a three-input NAND). Two
cross-coupled NANDs then make the break-before-make. Each set turns on only after the other
set's driven output has been low for a delay: an inverter of long-L devices into 38 fF of
cmim. The drivers are sized for 125 fF on nrm (seven NMOS gates) and 55 fF on tst. The
non-overlap stage holds no state of its own. Without a request it settles to normal.

vcore detector: a PMOS with L = 20 um and an NMOS with L = 2 um, both gated by vcore. d is
high while vcore is absent. ok is the third input of the request NAND, and bad (= not ok)
gates a reset NMOS on y, so the latch itself is also put in the normal state. The trip is
0.60 to 0.87 V over the corners and sf/fs at 3.0 and 3.6 V: 0.60 V at ff 125 C, 3.0 V; 0.87 V
at ss -40 C, 3.6 V. It has no hysteresis. Static vin current with vcore good is 0.27 to
0.91 uA, the highest at ss, 3.6 V, -40 C. With vcore at 0 it is leakage only. An 8 um x 8 um
cmim from vin to d makes d follow a fast vin ramp. Losing vcore while in test returns to
normal 116 to 204 ns later, with the normal gap.

Power-on reset: por_n, a port of the top in the vcore domain, is low while vin is absent
or the detector reads vcore bad, and goes high once ok has held for a delay. The delay node
dl is pulled to vin at once while ok is low and falls once ok is high, through a 0.3 um /
20 um NMOS gated by vcore, against 37 fF of cmim to vin (so dl also follows a vin ramp).
An inverter with a weak pull-up (0.3 um / 10 um) turns dl into rel. rel drives an hv
NMOS and an hv PMOS whose source and well are on vcore, so pb sits at vcore, and por_n,
an sg13_lv inverter on vcore, is low, unless rel is high. The PMOS cannot turn on before
vcore is above its threshold, so a 5 um x 5 um cmim from vcore to pb holds pb up on a
vcore ramp. Assertion is fast (ok falling charges dl through a 1 um PMOS) and release slow.
With vcore good nothing in it draws static current. The logic ANDs por_n with rst_n as its
asynchronous reset, so the integrator only wires the port. Through a 1 us vcore ramp it is held 0.76 to 1.77 us past vcore
reaching 0.6 V (por bench, Test-mode logic). On a 100 us vcore ramp with vin up, it
released at vcore 0.73 to 0.90 V over the five corners (a scratch deck of lshift alone,
not kept). With vcore first, ok rises as soon as vin can run the detector, so por_n is
released at vin of about 1 V; the logic has then been held in reset since vcore came up.

| figure | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| por_hold_us, vin first, 1 us vcore ramp | 1.00 | 1.77 | 1.33 | 0.76 | 0.77 |
| por_hold_us, vcore first | 1.98 | 2.39 | 2.07 | 1.73 | 1.85 |

bench/lshift.sp, `signoff sim signoff/polrail.toml lshift --corner C`. The *_wc figures are
from a second copy at vin 3.6 V and vcore 1.08 V; at ss_cold that is the ss, -40 C worst case.

| figure | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| gap_in_ns | 3.24 | 3.46 | 5.47 | 3.32 | 2.08 |
| gap_out_ns | 3.48 | 3.70 | 5.84 | 3.59 | 2.25 |
| gap_in_wc_ns | 2.90 | 2.72 | 4.30 | 3.32 | 2.08 |
| gap_out_wc_ns | 3.12 | 2.92 | 4.62 | 3.59 | 2.25 |
| iq_ua | 0.53 | 0.45 | 0.31 | 0.56 | 0.90 |
| normal_no_vcore | 1 | 1 | 1 | 1 | 1 |

These figures are from the whole run that the README names, with the 38 fF delay, the
power-on reset and the test request 3 us after it lets go. The sf and fs crossings and ss
at -40 C and 3.6 V are in doc/crossings.md, from `make crossings`.

Failures met and fixed:

- The gap was 2.4 ns at tt, with 2 um devices into 37 fF. Cause: too little delay. Fix:
  3 um devices into 73 fF, which gives 5.0 ns at tt and 3.4 to 9.1 ns over the corners.
- With 1 um loads the shifter needed 0.9 V of drive to flip at ss, -40 C, 3.6 V. Fix: 2 um
  loads, which flip at 0.8 V.
- The request read y alone. With tm and tm_b both low and vcore good, x sits high and y floats
  at about 1.6 V. The NAND then read test at power-up at every corner. Reading x alone fails
  the other way, when both pins are high. Fix: request only when y is high and x is low;
  both cases now stay normal.
- The bench's .ic presets on the latch did not hold. Cause: at t = 0 vin is 0, so they discharge
  through the PMOS drain-body diodes within a nanosecond, before anything is powered. Fix: the
  copy preset to test is also driven into test (tm = vcore) while its vcore pin is 0, and
  the one preset to normal is driven normal. This tests the vcore gating directly.
- Entering test mode at ss_hot dipped vout to 1.178 V. Cause: during the 5.5 to 9 ns break,
  with tg_div and tg_fbs both open, fb floats on r1 and drifts up towards vout by about
  13 mV/ns, while inp holds. Fix: the delay capacitors cut from 73 fF to 38 fF, so the break
  is 3.2 to 5.8 ns; vout now stays above 1.187 V.
- With the power-on reset added, iq_ua read 25.7 uA at tt and iq_test_ua 58 uA at ss_cold.
  Cause: the inverter after the delay node had a 2 um / 0.5 um pull-up, and dl falls through
  its threshold over some 200 ns, so it drew crowbar current; the bench also read its
  currents 0.15 us after the vin ramp, while the delay was still running. Fix: a
  0.3 um / 10 um pull-up (about 1 uA of crowbar at most), and the bench's test request and
  current windows moved 3 us later, after por_n has let go.
- The bench took 7-9 s of CPU with five copies and NOR gates. Fix: NAND non-overlap (one
  inverter fewer a side), a shorter timeline, and the vcore-loss case kept to scratch runs.
  It now takes 2.5-3.8 s.

Open:

- At ss, -40 C a direct DC operating point does not converge without help: gmin and source
  stepping fail. A plain chain of eight hv inverters already needs gmin stepping there.
  rshunt = 1e12, now in the project's [spice] options, lets it converge.
- Unloaded, on a 20 ns vin ramp with vcore at 0, nrm and tst both follow vin capacitively to
  0.4-0.6 V while vin is below 1 V. This is below the switches' threshold, and the real gate
  load makes it smaller.

## 0.90 V range

The string of twelve equal rppd segments has a second tap, t09, 4 of 12 segments below
vout, beside the midpoint t12. Two transmission gates (xtgs12, xtgs09) connect one tap to
the amplifier's - input, so they carry no string current and their Ron adds no DC error.
The speed-up capacitors are split so that each group of segments has the same r c
(1.2 pF across the top four, 2.4 pF across the middle two, 0.65 pF under t12). At t12
the string's time constant equals the single-tap divider's, so the reference filter still
matches it on leaving test mode. At t09 the amplifier's 0.15 pF input leaves the tap about
5% under-compensated.

The feedback factor is 2/3 in the 0.90 V range, so wt rises by 4/3. wz/wt is
1/(beta Af gm1 Rz), where Cc cancels, so the compensation block puts three series copies
of xm16 in parallel with it (Rc to 3/4), their gates following nb through a transmission
gate. The ac bench reads rc 14.7 kOhm against 19.0 kOhm at tt on the schematic, and wz/wt
1.12 to 1.15 against 1.10 to 1.13.

The level shifter has a second channel, the test channel's latch on vsel and vsel_b,
held at the 1.20 V range by the vcore-good detector while vcore is absent. It drives the
comp block's switch and the tap switches' PMOS gates at once, and each tap switch's NMOS
gate through an inverter that rises fast and falls slowly (make before break, below). With vsel high
and vcore late the output therefore powers up at 1.20 V and changes down once vcore is
good.

- A range-down discharge was drawn first: a 150 Ohm rppd switched onto vout for about
  4 us from sel's rise. Cause: the output's 65 pF (50 pF and the couplings to b6 and a)
  was taken to fall at 20 mV/us at 1 mA, when 1 mA / 50 pF is 20 mV/ns. The change down
  needs no help: without the discharge the range bench settles within 2% in 33 to 37 ns
  at tt (schematic, 1 and 10 mA), lowest 0.8917 V. The discharge also held 5 mA in the dc
  bench's 0.90 V runs. Fix: removed, with its timer.
- With one-finger tap switches the test-mode entry dipped vout to 1.1726 V at ss_hot
  (schematic, testmode bench, limit 1.176), against 1.1909 V with the single-tap divider.
  Cause: fb became a light node behind the switch, so through rfbs it rose ahead of inp
  while the tap's 1.45 pF charged behind Ron. Hard-wired, the tap read 1.1912 V; two
  fingers 1.1864 V; four fingers 1.1929 V. Fix: four fingers (about 300 Ohm), so fb and
  the tap move as one node.
- A change down with the switches flipped at once left vout 27.3 mV under 0.90 V at
  ss_cold and 1.2 mV at ff_cold, 1 mA (range bench, schematic: 0.8727 and 0.8810 V,
  limit 0.882). The follower cannot sink, so the amplifier drives the gate far down while
  the load alone discharges the output, and the gate comes back late. First fix tried:
  both switch gates ramped over about 0.4 us in opposite directions. It was worse (tt
  0.8783 V, ss_cold 0.8684 V): while both switches were half on, fb sat behind tens of
  kOhm, a pole near the loop's unity gain (R25), and vout rang at about 20 ns. Fix: make
  before break. Each tap switch's NMOS gate rises in a few ns and falls in about 0.4 us,
  so the new tap is on before the old lets go and one switch always holds fb. The target
  jumps half way and glides the rest. Lowest output 0.8992 to 0.8998 V at the four outer
  corners, 0.8995 V at tt; highest on the change up 1.2111 to 1.2773 V (range bench,
  extracted comp).
- The power-up peak in the 0.90 V range read 0.9987 V at ss_cold on a 1 us ramp into
  900 Ohm (whole run on the extracted core, limit 0.99 V; the model bench's char run read
  1.0222 V on the schematic). vout rang between 0.3 and 1.0 V at about 50 ns through the
  ramp. Cause: b6 and xm6t run the first stage as soon as vin rises, but the replica that
  biases xm16 ran from vbp alone, and vin - vbp stayed under 0.8 V until the bias core
  started near the ramp's end. nb sat at 0.55 to 0.85 V, xm16 was off, the loop had no
  Miller capacitor and rang. The same ringing is in the 1.20 V range, under its 1.32 V
  limit. Two fixes were tried on the schematic at ss_cold: a 50 kOhm rppd across xm16
  (peak 0.9005 V, but rc in steady state falls by a third), and half the replica's unit
  from b6 (peak 0.9005 V). Fix: xm11 is split, one finger on vbp and one on b6, which
  sits at vbp once running. b6 became a port of ea and comp. wz/wt moved from 1.10 to
  1.16 up to 1.16 to 1.22 (tt, ss_cold, ff_hot, extracted), since b6 sits near vbp
  but not exactly at it, and the replica's current moved with it.
- Trading phase margin for bandwidth to meet the 90 mV undershoot stretch: Cc 0.73,
  0.62 and 0.50 pF read 101.8, 101.8 and 101.8 mV at ss_hot and 91.5, 91.5 and 91.5 mV at
  ff_hot (step, schematic), while the unity-gain frequency at ss_hot, 1 mA, rose from
  10.0 to 11.8 MHz and the phase margin fell from 100 to 93 deg. Cause: the droop is the
  follower's own Vgs step in the first nanoseconds, before the gate moves, and the
  push-pull branches coupled to vout set how fast the gate does move. The loop's
  bandwidth does not enter. Cc stays at 0.73 pF, and the stretch row stays missed at
  ss_hot and ff_hot.
- The 0.90 V rows double most benches. To stay within the CPU budget the testmode deck's
  largest step went from 2 ns to 10 ns (27.5 s to 12 s a run at tt, vout_min equal to
  1 uV), the startup deck's from 20 ns to the larger of 100 ns and a 2000th of the ramp
  (172 s to 53 s for eight runs at tt, schematic, peaks within 0.3 mV), and dc's from
  10 ns to 50 ns (2.8 s to 2.1 s a run, the same readings). The lock's startup row runs
  at the deck's 120 Ohm, so the project's peak rows at 120 Ohm now leave rload unset and
  share those runs (eight runs a corner down to six).
- With the 0.90 V mismatch rows at every corner the whole run came to about 180
  core-minutes by the per-run times of a whole run (dc 4.0 s a run, testmode 14.1 s).
  Fix: each dc run reads the 1.20 V range at 9 to 10 us, changes range at 10 us and
  reads the 0.90 V range at 12.5 to 13.5 us, so accuracy_0v90 shares accuracy's runs
  (ss_hot: 0.90022 V both ways). testmode's largest step went from 10 ns to 20 ns, 18%
  faster, pred_err_mv within 0.002 mV and vout_min equal at ss_hot and ff_hot.
- The datasheet's readers of run folders mixed the two ranges once folder names carried
  vsel. Fix: each figure is read from one range (in_range, with cases in
  tests/datasheet).

## Layout

The error amplifier, the bias block and the compensation network are drawn, each by one
Magic Tcl script under layout/ that places the kit's device generators and wires them by
hand. `make layout` writes build/layout/BLOCK.gds. Each block is signed by its own
configuration, signoff/BLOCK.toml (kind analog: zero errors in the kit's DRC deck, an LVS
match and a C-only extraction), with one row on the block alone, and signoff/polrail.toml
simulates the three extracted netlists in every whole-circuit bench.

| block | size | wiring capacitance | block row |
|---|---|---|---|
| ea | 143.1 x 126.4 um | 569 fF | offset as a 0.6 V buffer, at most 2 mV |
| bias | 51.9 x 47.4 um | 166 fF | unit current, 3 to 8 uA |
| comp | 82.2 x 53.2 um | 41.1 fF | nulling resistance at 200 MHz, 10 to 30 kOhm; 0.90 V over 1.20 V, 0.70 to 0.80 |

The input pair is one row of 18 fingers: a dummy, eight finger pairs A B B A B A A B
(A = inn), a dummy. Each finger pair shares a drain, and the odd stripes, both ends and
the dummies are on the tail, which is the shared source. The pair sits in its own n-well,
tied to the tail through its guard ring, whose edge lies 3.35 um from the outer active
gates on both sides. xm2s has a well of its own beside it, also on the tail. The mirror
load is dummy, A B B A, dummy with shared sources; each dummy has its gate and outer
stripe on vss, and its inner stripe is an xm3 drain. layout/centroid.tcl, run by
`make check`, extracts build/layout/ea.gds in Magic and requires the inn and inp gate
centroids to agree within 0.05 um. In the
bias block the two xm2 pairs flank xm1 (xm2a xm2b, xm1, xm2c xm2d), each side in its own
well tied to vs and xm1 in a well tied to vin, with dummies at every well's ends and a
substrate ring round the group. rb is twelve straight 2 um x 10.48 um segments. In comp,
xm13, xm12, xm16 and the three series copies of xm16 sit in one row in the same
orientation inside one substrate ring, and xm11 (2 um long, on vbp) and xm11b (0.5 um,
on b6) share a source stripe and a well. The
MIM capacitors take about half of the ea's area.

Every port is labelled on metal in each block's top cell, and so are the internal nets
that benches probe or may probe: tail, n1a, b6, a, na, vsoft, nss, nb6, ncg and nq in ea; vg, vgn and vs
in bias; nb, ns and nc in comp.

The kit's LU.b rule (every part of an N+ area outside a well within 20 um of a substrate
tie) and its wide-line spacing rules (M1.e/f, M2 to M5.e/f, TM2.bR) are rules of the kit's
KLayout deck, which signoff's drc runs on every drawn block, so the project keeps no
second checker of them.

Failures met and fixed:

- Every device landed at the origin. Cause: the kit's generators draw at the cell origin
  whatever the box, and cap_cmim_draw ignores the box too. Fix: each device is drawn in a
  cell of its own and placed with getcell.
- Magic never returned in batch mode. Cause: `port NAME make` is not a valid form, and with
  standard input from /dev/null Magic waited at full load. Fix: select the label, then
  `port make`.
- rb6 was reported as no device. Cause: Magic writes rppd without its extension block, and
  a mask-hint property holding two rectangles in the top cell came out as one. Fix: each
  resistor cell carries its own MASKHINTS_EXTBLOCK.
- LVS compares a resistor's length. Twelve rb segments shortened to allow for their heads
  gave 122.8 um against 125.75 um and failed. Fix: 10.48 um each, and the schematic now
  lists the same twelve segments, so the eleven extra head pairs (about 385 Ohm) are
  simulated too. The unit current fell by 2.8%.
- DRC, each from the generators' defaults next to hand wiring: M2.b beside the generator's
  own gate bar (conn_gates 1, replaced by a hand-drawn bar 0.22 um clear), pSD.j next to a
  gate end without its bottom contact, M2.d minimum area on rppd heads and small via pads
  (grown to 0.144 um2), M1.b where one gate contact shifts the diffusion by 0.095 um,
  TGO.f on 0.30 um tap rings (now 0.34 um), NW.e1 and NW.b1 between wells of different
  nets. Each was mended in the script that drew it.
- With ea extracted, test-mode exit dipped vout to 1.171 V at ss_cold and 1.174 V at tt
  (the schematic: 1.190 V at tt), against 1.176 V. On exit both inputs fall 0.6 V in
  common mode within about 20 ns; the tail follows and its capacitance to n1a kicks the
  mirror, so n1 rises and g falls. Swapping in the schematic of one block at a time showed
  the ea alone was the cause; removing its wiring capacitance on inp, inn, n1 and n1a
  gained only 1 mV. The extracted pair carried 54.6 um2 of drain diffusion on n1a against
  19.0 um2 on n1: the row ran dummy, A B B A by finger, dummy, so the end stripes and both
  dummies sat on n1a. Fix, in two parts: the pair's drains are now shared by finger pairs
  (A A B B B B A A twice) with odd stripes and both ends on the tail, so n1a and n1 carry
  equal drain area and the dummies sit wholly on the tail; and the divider's c1 and c2
  and the reference filter's capacitor are doubled in step (0.8, 0.65 and 1.6 pF), so the
  common-mode fall takes about 45 ns with beta still flat. Scratch runs of the extracted
  core at tt: with the capacitors 1.5 times 1.187 V, twice 1.191 V; with both fixes
  1.197 V at tt and ss_cold (signoff sim testmode).
- vs was shorted to vgn in the bias block. Cause: a dummy-tie procedure ignored the row's
  y position. LVS caught it.
- Pads around xss4 were misplaced. Cause: Tcl integer division made w/2 zero for w = 1.
  Fix: divide by 2.0.
- The vout label was refused. Cause: it sat on TopMetal1 inside a subcell. Fix: it is on
  the TopMetal1 bridge in the top cell.
- The mirror's dummies loaded n1a. Cause: both had gate, source and drain on n1a, about
  29 fF of gate, and the extraction gave them n1a's Metal1 area as drain area (24 um2
  for a 3 um2 diffusion). Fix: their gates and outer stripes on vss. The inner stripe
  is xm3's drain, so each dummy is an off device on n1a (xm3d in the schematic), now
  extracted with 1.14 um2 there. The pair's dummies sit wholly on the tail and show the
  same artefact (66 um2), but their body is the tail too, so it adds nothing.
- Both ends of the pair's row were inn fingers, and xm2s widened the pair's well on one
  side (3.35 um left of the outer gates, 7.9 um right). The kit's hv model cards have no
  stress or well-proximity terms, so no simulation shows this. Fix: finger pairs A B B A
  B A A B and xm2s in a well of its own, so each input has one row end and the well edge
  is 3.35 um away on both sides. The centroid check guards the order.
- The tail has no capacitance to the substrate in the extracted netlist. The kit's Magic
  extraction deck gives a well no area or perimeter capacitance (its own comment leaves
  reverse-biased wells to a diode model), so C-only extraction leaves the pair's wells out.
  From the kit's well diode (ddnwpsub, diode library) at the drawn wells (348.5 um2 with
  80.2 um of edge, and xm2s's 67.7 um2 with 36.1 um), they add 55.6 fF at 1.4 V, ss and
  125 C (62.4 fF at tt, 114 fF at 0 V). One testmode run at ss_hot with both diodes added
  at tail (a scratch copy of bench/testmode.sp, `signoff sim` on a scratch configuration
  under build/) moved vout_min by 0.1 mV and nothing else, so they stay out of the benches:

  | testmode at ss_hot | without | with the wells |
  |---|---|---|
  | vout_min | 1.1908 V | 1.1907 V |
  | vout_max | 1.2223 V | 1.2223 V |
  | pred_err_mv | 0.104 mV | 0.104 mV |
- Redrawn for the 0.5 um pull-up mirror and the b6 cascode, the ea failed M2.d: a lone
  metal2 gate pad of a 0.5 um device is under the minimum area. The outer pads of xm6 and
  the gate pads of xm6r, xcas and xcl are joined by metal2 bars. In the row of l = 4 um
  devices (xm6c, xm6d, xm6s) the old pad-level diode strap of xm6d would sit 0.1 um from
  xm6c's gate pad, so xm6d's drain reaches its gate bar through metal3. ck and cf are one
  60.5 um MIM unit each, at the top of the block.

## Benches and measures

Every bench that reads the output after power-up prints its figures only when the output
has moved less than 0.5 mV over the 0.5 us before the read (dc, step, testmode, reg), and
step also requires the pull-up bias b6 to be still. A settled read that is voided prints no
figure, so signoff reports the run as giving no value.

Failures met and fixed:

- A short run printed a zero offset and a zero quiescent current. Cause: ngspice's avg
  measure clamps a window that lies past the end of the run and returns 0 without failing.
  Fix: dc, reg and the ea block bench also find the output just before the end of the run
  and print nothing when that measure fails (tests/cases dc_short_run, reg_short_run,
  ea_block_short_run).
- The ac operating point failed in one run in 32 at fs, -40 C, and not on every repeat.
  Cause: with rshunt = 1e12 the op of the latch and the floating switch nodes was near a
  fold, and the order of the Newton steps decided it. Fix: rshunt = 1e10 (a 10 GOhm shunt
  at each node, below a picoampere at 3.6 V) in every configuration's [spice] options; the
  figures of the signed corners moved by less than 0.02%.
- At ff, -40 C and 3.6 V the ac operating point failed at both loads (a crossing, make
  crossings), and at 1 mA still failed with nodesets on vout and fb alone. Cause: the two
  level-shifter latches (one held normal, one in test mode) were left to find their state
  in a Newton search. Fix: ac and psrr give nodesets to the latch nodes x, y, nrm and tst
  as well as to vout and fb; the op then converges in seconds and the figures at the
  other corners did not move. The case is kept as the signed corner ff_cold.
- The comp block's own row misses at ff with slow passives (44.8 kOhm against 10 to
  30 kOhm, make crossings). The block bench holds n1 at 0.8 V, while the replica puts the
  loop's n1 lower at that corner, so xm16 has less overdrive on the bench than in the
  loop. zero_tracking holds there (1.10 to 1.18). Fix: the bench holds n1 with a diode
  copy of xm7 fed by 40 bias units, xm7's current in the loop, so n1 follows the replica
  over the corners (0.75 V at ff_cold, 0.84 V at ss_cold). The row is unchanged. It reads
  19.95 to 25.43 kOhm at the five signed corners (`signoff sim signoff/comp.toml
  comp_block`) and 20.34 to 24.32 kOhm at the fifteen crossings (`signoff sim
  bench/crossings_comp.toml comp_block`), and the crossing left signoff/pending.
- psrr's frequency of the lowest rejection was void at tt, ss_hot and ff_hot in the
  first whole run with the sweep to 100 MHz. Cause: `meas when rejection=psrr_min_db`
  asks for a crossing of the lowest value itself, which the curve only touches. Fix: the
  frequency is read where the curve falls through 0.01 dB above its minimum
  (tests/cases/psrr_min_on_grid.sp).
- After the pull-up bias change the por bench read 1.1821 V at ss_cold with vcore first
  (limit 1.176), 1 us after vin was up. Cause: the window opened while the output was
  still rising from its soft start, so it read start-up and not an excursion. Fix: the
  window opens when the output first comes within 6 mV of 1.2 V after both supplies are up
  (an output that never arrives is read from 1 us after them); the case now reads 1.1942 V
  (tests/cases/por_vcore_first.sp, por_never_settles.sp).

## Flow

flow/flow.tcl runs the stock OpenROAD flow ($FLOW_HOME's own Makefile) on rtl/polrail_tm.sv
for ihp-sg13g2, in $SIGNOFF_DIR under signoff and in build/flow otherwise, and then the
flow's KLayout DRC. Synthesis reads the RTL with slang on the typical library. Placement,
the clock tree, routing and timing repair use the slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) corners of the 1.2 V core library together, with a hold margin of 0.1 ns.
flow/constraint.sdc sets tck to 10 MHz and a 5% derate (0.95 early, 1.05 late) on cells and
nets. tdi and rst_n arrive between 0 and 60 ns after the rising edge of tck at the pins, since
the tester moves tdi on the falling edge. The clock tree takes clusters of 8 at most, for the
Liberty fanout limit, and the tracks are laid on the cell grid (0.48 um in x, 0.42 um in y).

The script prints six figures. violations is the sum of the detailed router's last count,
the antenna check's net violations and the items of the KLayout deck, less the items of the
deck's density rules. Those are left out by rule name: AFil.g/g1, AFil.g2/g3, GFil.g,
M1.j/k to M5.j/k, M1Fil.h/k to M5Fil.h/k, TM1.c/d and TM2.c/d, the global densities and
800 um window coverages of the kit's density deck as the flow's deck names them. They are
rules of the whole chip, whose fill is drawn at the top level, and density_items counts
their items (the stretch row flow_density_items, at most 0, printed and gating nothing).
Every other rule counts, whatever its description says. setup_slack_ns and hold_slack_ns
are the worst slacks of the final report's path checks, each of which names its corner,
slow or fast. netlist_unit_failures and netlist_reset_failures come from the logic's unit
test (tests/rtl/tb_polrail_tm.sv, its closing line "N passed, M failed") and the reset test
(tests/logic/run.tcl -top tb_reset, reset_unknowns plus reset_not_clear), each run in
Icarus on the routed netlist (6_final.v) with the kit's standard-cell Verilog models
(sg13g2_stdcell.v and sg13g2_udp.v under $PDK_ROOT), without timing. Rows flow_netlist_unit
and flow_netlist_reset hold them at 0. A report that is missing, cut short or names no
corner, a netlist that does not compile, or a test output without its closing lines stops
the script with a non-zero exit and no figure (tests/flow/run.tcl). One run takes about 75 s
on one thread, of which the netlist tests are about 20 s.

por_n is false-pathed in flow/constraint.sdc. It is released at least 0.6 us after vcore
is good, before the tester's first clock, so its release is never near a tck edge.

| figure | value | corner |
|---|---|---|
| violations | 0 | |
| density_items | 15 | |
| setup_slack_ns | 38.48 | slow |
| hold_slack_ns | 0.13 | fast |
| netlist_unit_failures | 0 | |
| netlist_reset_failures | 0 | |

From `NUM_CORES=1 signoff sim signoff/polrail.toml flow --out build/sim/flow` on the logic
with por_n. With the netlist's buffer on por_n tied high in a scratch copy (not kept), the
same tests gave netlist_unit_failures = 9 and netlist_reset_failures = 810.

The input budgets count from the tck pin, not from the mean clock arrival that signoff uses
for a block it times itself. signoff only reads this bench's figures, and a tester drives tdi
and rst_n against its own tck. The flow's hold repair adds a delay gate on rst_n to cover
the tree's latency.

Failures met and fixed:

- Floorplan stopped with PDN-0185: at 20% utilisation the core was 53 um wide, too narrow
  for the platform's TopMetal1 straps. Fix: a fixed 125 um square die with a 90 um core.
- The KLayout deck reported 15 items, each a global density rule (AFil.g, GFil.g, M1 to
  M5 .j/k, M1Fil to M5Fil .h/k, TM1 and TM2 .c/d) over the whole 125 um die. Density fill
  (USE_FILL = 1) still left 13, because the platform fills only metal. These rules belong to
  the chip, whose fill is drawn at the top level. Fix: the script counts every other rule
  of the deck and prints the number of density items left to the chip as a note.
- The first exclusion matched "global|chip area" in the rules' descriptions, so any other
  rule worded that way (the deck's LBE.i reads "Max. global LBE density") would have been
  dropped unseen, and a reworded density rule counted. Fix: the rules are named in the
  script, and their count is a printed figure with its own row
  (tests/cases/flow_drc_named.lyrdb).

## Model

model/polrail.sv is a real-number model of the regulator for the chip's simulations
(module polrail_model, ports as the top cell's, plus the load current iload in A). It
integrates with a fixed step, 0.1 ns by default, and each state update is one line. Its
characteriser is beside it in model/.

| part | model |
|---|---|
| first stage | tanh of gm1 times the error, limited to the tail currents (slew plus or minus Itail/Cc); the mirror's share lags by its gate pole, and the whole by a small second pole; n1 stays between vss and vin |
| compensation | Rc in series with Cc from n1 to g, with C1 at n1 |
| gate node | the currents of xm7 against n1, of the pull-up against b6 and of xm7b against a, from tables, within their source and sink limits; the node's own capacitance to ground; the swing of b6 carried into g by the drain overlap of xm6 |
| pass gate | the pass device's gate resistance ahead of its whole gate: Cgs to vout and the rest of its gate to ground, both against vgs; its inner body behind the body resistance, moved by the gate and vout through their shares of the body's capacitance, and shifting the threshold by the body effect; the charge that its source carries beyond these, against the gate and against vout |
| b6 and a | each a node coupled to vout (14.5 pF and 2 pF at tt), relaxing to vbp or na, and lagging vin once the bias core runs |
| follower | current against the inner vgs from a table, with body effect and drain conductance |
| output | cout and the divider's load; fb through the range's tap or, in test mode, through tg_fbs |
| range | vsel and vsel_b as the range channel reads them, held at 1.20 V while vcore is absent; the divider tap (beta), the nulling resistance and the tap's pole of each range |
| start-up | the loop held off until vin passes the supply at which the bias core releases the soft start; vsoft charged by a current against n1 into its own capacitance, and the (+) input the lower of the filtered reference and vsoft plus the lead that the quarter-width soft-start device needs, from a table |
| test mode | tm, tm_b and vcore as the level shifter reads them, a break-before-make, force and vref through the reference filter, sense through its 40 kOhm path |

Its parameters have the typical corner's values, written into the model by
`tclsh model/model.tcl -typical FILE` from a tt run, and a parameter file given as
+params=FILE replaces them. The model takes vos, an input offset, for mismatch screens.
The level shifter's break-before-make (3 ns) and the vcore level at which it passes tm
(0.75 V) are nominal values, not characterised; the lshift bench holds the first above
1 ns at every corner.

The command bench model/model.tcl characterises the blocks at the run's corner on the
extracted core. It first runs the step bench's stimulus (model/model_step.inc, with
bench/step_meas.inc and model/model_fast_meas.inc) for the transistor figures on the 10 ns
and the 1 ns step and for the 1 mA levels, and the startup bench's 1 us vin ramp into
1.2 kOhm (model/model_power.inc) for the transistors' power-up peak. model/model_char.inc
then holds vout, g and n1 at those levels, so each forced source's current is one block's
response. DC sweeps give the first stage (gm1, the two slew currents, the offset at the
normal and the test-mode common mode), xm7 against n1, the pull-up against b6 with vbp
held, xm7b against a, the soft-start current against n1 with vsoft held, and the follower
at vout and 0.1 V below. The soft-start device's lead over the (+) input comes from vsoft
swept at ten levels of fb, each read where the first stage's current returns to its value
at the operating point. The lead is 0.114 V with vsoft far below inp at tt, and with vsoft
0.2 V above inp the (+) input is inp. AC runs at 1 MHz give Cc, Rc and gm7 from Kirchhoff
at g with n1 driven, as in the ac bench, and the gate node's capacitance to ground with g and vout
driven together. Injected currents into b6 and a give their coupling to vout, their
capacitance and resistance, and at 100 MHz the feedthrough of b6 into g (0.78 pF at tt).
A sweep of fb from 1 MHz to 300 MHz gives the mirror's lag. The reference filter, the
divider node, the force and tg_fbs paths and the sense path (the last three with the
switches held in test mode) are each read as one pole at 1 MHz, the soft-start node's
capacitance at 10 MHz, and the supply at which the bias core lets vsoft go from a 1 us
vin ramp with the forced nodes at rest. model/model_pass.inc runs the pass device alone at
the 1 mA levels. At 1 MHz over the gate levels it reads the currents of the gate, the
source and the substrate pin with the gate and then vout driven. These give Cgs and the
whole gate capacitance, the shares of the inner body's capacitance on the gate and on vout
(2.5 and 1.7 pF at the operating point at tt), and the charge that the source carries
beyond the model's gate and body to first order in frequency (up to 2.3 pF against vout at
tt). The gate resistance is the real part of the gate's impedance at 1 GHz (35.8 Ohm at
tt), above the body's pole, and the body's resistance comes from the substrate pin driven
at 30 MHz (280 Ohm). The body's whole capacitance (5.1 pF at the operating point) is read
at 1 MHz over the gate levels, and it and the two shares are read behind the body's
resistance (see Model in the 0.90 V range). Every parameter comes from node
voltages and source currents. The model then
runs the same steps and the power-up in Icarus, and the bench prints both sides.

| corner | 10 ns step, model | transistors | difference | 1 ns step, model | transistors | difference | power-up peak, model | transistors | difference |
|---|---|---|---|---|---|---|---|---|---|
| tt | 76.7 mV | 79.3 mV | 2.6 mV | 157.6 mV | 164.7 mV | 7.1 mV | 1.2005 V | 1.2000 V | 0.5 mV |
| ss_cold | 71.8 mV | 74.6 mV | 2.8 mV | 143.4 mV | 149.3 mV | 5.9 mV | 1.2002 V | 1.2004 V | 0.1 mV |
| ss_hot | 98.2 mV | 101.5 mV | 3.4 mV | 177.0 mV | 183.1 mV | 6.1 mV | 1.2009 V | 1.2002 V | 0.6 mV |
| ff_hot | 88.7 mV | 92.0 mV | 3.2 mV | 182.5 mV | 189.1 mV | 6.6 mV | 1.2037 V | 1.2065 V | 2.8 mV |
| ff_cold | 64.6 mV | 67.5 mV | 2.9 mV | 148.9 mV | 155.8 mV | 7.0 mV | 1.1998 V | 1.1997 V | 0.1 mV |

From `signoff sim signoff/polrail.toml model --corner tt,ss_cold,ss_hot,ff_hot,ff_cold -j 2
--out build/sim/final`, with bias, ea and comp extracted. The bench takes about 61 s of CPU a
corner (5 min 7 s of user and system time for the five), of which the transistor step is
about 31 s and the characterisation about 26 s. The soft-start lead's ten sweeps take 5 s of
that, most of it in each sweep's own operating point. The pass gate's six tables share one
grid, so the model finds its place in them once a step. The logic bench, which runs the
model with its typical parameters, took 162 s of CPU.

### 1 ns step

The row model_agreement_fast_edge holds the model within 15 mV of the transistors on the 1
to 10 mA step with 1 ns edges. Three attempts were made.

1. The pass device's gate resistance, read at 100 and 300 MHz, ahead of its whole gate, and
   the xm6 feedthrough. The model read 140.3, 161.2 and 163.0 mV against 165.0, 183.3 and
   189.5 mV at tt, ss_hot and ff_hot (24.7, 22.1 and 26.5 mV), from `signoff sim
   signoff/polrail.toml model --corner tt,ss_hot,ff_hot -j 2 --out build/sim/model-final`.
   With ea as it is now the same model read 24.8, 22.1, 22.2, 26.5 and 27.0 mV low at tt,
   ss_cold, ss_hot, ff_hot and ff_cold (`--corner tt,ff_hot --out build/sim/base` and
   `--corner ss_cold,ss_hot,ff_cold --out build/sim/base3`).
2. The pass device's inner body. The pass device alone, driven with the transistor step's own
   g and vout at tt, delivered 1.2 mA less source current than the model's pass gate at 2 ns
   after the edge and 1.6 mA more at 4 ns. With the same waveforms slowed a thousandfold
   both agreed within 0.03 mA, so the tables were right and the dynamics were not. The
   kit's hv NMOS model card puts the body behind resistances (rbulko and rwello; 280 Ohm
   reads for this device) with about 5 pF of junction and gate capacitance on it, so on a
   fast edge the inner body follows vout and the gate for about 1.4 ns and the body effect
   comes late. That node, not a distributed gate, is why the gate's resistance reads 59 Ohm at
   1 MHz and falls to 35 Ohm above 1 GHz. The model carries the node (rbody, cbody and the
   two couplings from the pass block run), and rg is read at 1 GHz. The model read 155.6,
   141.7, 174.9, 180.2 and 146.7 mV at tt, ss_cold, ss_hot, ff_hot and ff_cold (9.2, 7.6,
   8.2, 8.9 and 9.2 mV), from `--corner tt,ss_cold,ss_hot,ff_hot,ff_cold -j 2 --out
   build/sim/a2`. Its admittances then followed the transistor's closely from 1 MHz to
   1 GHz at 1 and 10 mA, except that the source answered vout with up to 4.6 pF less
   capacitance.
3. The body's two couplings against vgs (the gate's share falls from 2.5 to 1.8 pF from 1 to
   10 mA while vout's rises from 1.7 to 2.5 pF), and the charge that the source carries
   beyond Cgs and the body, against the gate and against vout, from the same run. The
   model read 157.6, 143.4, 177.0, 182.5
   and 148.9 mV (7.1, 5.9, 6.1, 6.6 and 7.0 mV), from `--out build/sim/a3` at the five
   corners. On the transistors' own waveforms the model's pass device still leads by about
   0.25 mA between 1.5 and 2 ns.

### Power-up

The row model_power_up holds the model's peak within 15 mV of the transistors' on the
startup bench's 1 us vin ramp into 1.2 kOhm. Three attempts were made.

1. n1 bounded, b6 and a at their references until the bias core runs, vin_on and the soft
   start read at the corner. The model peaked at 1.2021, 1.2024 and 1.2013 V against 1.2133,
   1.2023 and 1.2533 V at tt, ss_hot and ff_hot (11.2, 0.1 and 52.0 mV), from `--out
   build/sim/model-final`. At ff_hot b6 lagged vbp by about 0.3 V in the transistors while
   the bias diode's own voltage still grew.
2. The same model against the changed ea (b6 on xm6r, one tail unit on b6). The transistors
   no longer overshoot, so the large-signal b6 path was not needed for this row. They
   peaked at 1.2000, 1.2004, 1.2002, 1.2065 and 1.1997 V at tt, ss_cold, ss_hot, ff_hot and
   ff_cold, and the model at 1.2084, 1.2037, 1.2069, 1.2103 and 1.2067 V (8.4, 3.3, 6.6, 3.8
   and 7.0 mV), from `--out build/sim/base` and `build/sim/base3`. The model's vout ran
   0.15 V below the transistors' through the ramp and then overshot, since it took the
   (+) input as the lower of vsoft and inp. In the transistors fb sat about 0.09 V above
   vsoft through the ramp, because the quarter-width soft-start device needs that lead to
   take the (+) side from xm2, and the handover to inp is gradual.
3. The soft-start device's lead, as a table against vsoft less inp from the char run. The
   model peaked at 1.2005, 1.2002, 1.2009, 1.2037 and 1.1998 V (0.5, 0.1, 0.6, 2.8 and
   0.1 mV), from `--out build/sim/final` at the five corners.

The planted fault tests/faults/pass_double_length.patch draws the pass device at 1.2 um.
Against the first model it read 142.6, 139.4, 175.4 and 157.7 mV at tt, ss_cold, ss_hot
and ff_hot (the transistors 157 to 196 mV), against the row model_undershoot, now 105 mV.
The present model reads 154.7 and 188.0 mV at tt and ss_hot, from `signoff sim
signoff/polrail.toml model --corner tt,ss_hot -j 2` in a copy of the project with the patch
applied, and still holds the 1 ns step within 1.7 and 4.1 mV of the transistors there. A
pass device at half its width moved the model by only 1 to 2 mV, since Cgs halves as the
drive needed grows, so it was not kept as the fault.

Failures met and fixed:

- The first model read 66.8 mV against 79.5 mV at tt. Cause: the follower answered its
  gate at once, and the first stage delivered its whole current at once. The transistor
  output fell faster in the first 3 ns while n1 fell more slowly. Fix: the follower sits
  behind its gate resistance, and the first stage's mirror half lags by 5.5 ns (about 44%
  of the current comes directly). The model now reads 74.4 mV.
- Cgs read from the current into the vout source came out near zero and then negative as the
  current rose. Cause: the follower's lagging transconductance adds -gm Rg Cgs to the
  imaginary part there. Fix: Cgs from the gate current alone, as the difference of the two
  drives.
- With vout and g driven together, the gate current carried the pull-up's response. Cause:
  b6 and a follow vout through their coupling capacitors. Fix: 1 F from b6 and a to ground
  during that run only (1e-18 F otherwise).
- An open-loop fixture of three regulator copies took 4.5 minutes. Cause: every operating
  point fell back to a transient one. Fix: one copy, vbp held through a resistor switched
  between 1 GOhm and 1 mOhm, and the test-mode common mode reached by doubling vout.
- At vin 50 mV low, the operating point had inp at 0 V and fb on vout. Cause: the level
  shifter's latch settled in a mixed state. Fix: the switch controls are held in normal
  mode by sources, and every sweep starts at the operating point and runs outward.
- A simulator note broke into an echoed line. Cause: stdout and stderr went to one file.
  Fix: they are written apart, and a garbled line is refused (case model_echo_garbled).
- The model's supply rejection read 82 dB at 100 kHz against 52.8 dB on the transistors.
  Cause: b6 was held to a fixed vbp, so vin never reached the pull-up's gate drive. Fix: b6
  and a lag vbp and na by a factor read at 1 MHz with vin driven. The model now reads
  55.7 dB.
- force is a keyword of the language. The port is the escaped identifier \force, so a bench
  connects it as .\force (net).
- A case statement on a string variable failed in vvp (%cmp/u operand width mismatch). Fix:
  if and else on string equality in the testbench.
- The test-mode read was 16 mV low. Cause: sense charges from 0 V through 0.4 us and was read
  1.5 us after entry. Fix: the read is taken 3.5 us after entry, and the mismatch screen
  reads once before its first die.
- The first model peaked at 1.332 V on a 1 us power-up into 1.2 kOhm at tt, against
  1.213 V on the transistors. Cause: n1 had no bound and fell to -4 V while vsoft held the
  target down, so the loop overshot when it let go; b6 and a lagged vin from rest by the
  factor read at 1 MHz and left the pull-up table; vin_on and the soft-start rate were
  typed. Fix: n1 stays between the rails, b6 and a sit at their references until the bias
  core runs, vin_on and the soft-start current and capacitance are read at the corner (vin_on 1.19 V at tt
  against the 1.6 V typed),
  and the pull-up is swept over twice the injection. The model now peaks at 1.2021 V.
- The gate resistance was read from the phase of the follower's current at 1 MHz (1 to
  3 mrad) and sat behind Cgs alone. Fix: read from the pass device alone, ahead of its
  whole gate, now at 1 GHz, above the pass device's body pole (see 1 ns step).
- Every time constant of the switches, the reference filter and the sense path was typed
  (20 to 400 ns). Fix: each is read as one pole from the char run at the corner (tau_sense
  206 ns at tt against the 400 ns typed).

### Model in the 0.90 V range

The model takes the range on two logic pins, vsel and vsel_b, as the top cell does. The
range channel reads them only while vcore is good, so the model holds the 1.20 V range
while vcore is absent. The range selects the divider tap (beta12 or beta09), the nulling
resistance (rc12 or rc09) and the tap's pole (tau_div12 or tau_div09), and the target
follows from beta. On a range change in normal mode fb moves to the other tap at once, as
the tap switches move it. Every parameter file carries both ranges' values. The char run
reads both taps against vout at its operating point, then turns the select switches and
reads the other range's nulling resistance from the n1 drive and the other tap's pole,
while n1 and g stay held. The rest of the file is read at the run's own range and levels.

The bench reads the range from SIGNOFF_VSEL (unset is the 1.20 V range) and passes it to
every deck as vsel. The decks drive vsel and vsel_b through the core inverters as the
benches do, the tester's force is 0.90 V in that range, and the power-up load draws 1 mA at
the target (900 Ohm). The test-mode common mode of the first stage is reached by raising
vout until fb sits at the target, and the soft-start lead sweeps move vout by their steps
times vnom / 1.2 so that fb takes the same steps in both ranges. The row
model_agreement_0v90 runs the bench at vsel = 1.

| corner | range | 10 ns step, model | transistors | difference | 1 ns step, model | transistors | difference | power-up peak, model | transistors | difference |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.20 V | 76.6 mV | 79.5 mV | 2.9 mV | 157.6 mV | 164.7 mV | 7.1 mV | 1.2003 V | 1.2011 V | 0.9 mV |
| tt | 0.90 V | 74.4 mV | 77.5 mV | 3.1 mV | 156.2 mV | 164.0 mV | 7.8 mV | 0.9020 V | 0.9000 V | 2.0 mV |
| ss_cold | 1.20 V | 71.5 mV | 74.6 mV | 3.0 mV | 143.4 mV | 150.4 mV | 7.0 mV | 1.2002 V | 1.2004 V | 0.2 mV |
| ss_cold | 0.90 V | 69.8 mV | 72.9 mV | 3.0 mV | 142.8 mV | 149.2 mV | 6.4 mV | 0.9003 V | 1.0222 V | 121.9 mV |
| ss_hot | 1.20 V | 97.9 mV | 101.8 mV | 3.9 mV | 177.0 mV | 183.4 mV | 6.4 mV | 1.2009 V | 1.2002 V | 0.7 mV |
| ss_hot | 0.90 V | 95.5 mV | 98.8 mV | 3.4 mV | 175.5 mV | 183.4 mV | 7.9 mV | 0.9003 V | 0.9002 V | 0.04 mV |
| ff_hot | 1.20 V | 88.7 mV | 91.5 mV | 2.8 mV | 182.5 mV | 189.4 mV | 6.9 mV | 1.2037 V | 1.2048 V | 1.1 mV |
| ff_hot | 0.90 V | 85.3 mV | 88.7 mV | 3.4 mV | 179.6 mV | 188.3 mV | 8.6 mV | 0.9028 V | 0.9044 V | 1.6 mV |
| ff_cold | 1.20 V | 64.5 mV | 67.1 mV | 2.5 mV | 149.0 mV | 155.8 mV | 6.7 mV | 1.2021 V | 1.1998 V | 2.3 mV |
| ff_cold | 0.90 V | 62.0 mV | 64.8 mV | 2.8 mV | 146.6 mV | 155.8 mV | 9.2 mV | 0.9023 V | 0.9984 V | 96.1 mV |

From `signoff sim signoff/polrail.toml model --corner tt,ss_cold,ss_hot,ff_hot,ff_cold
--schematic -j 2 --out build/sim/final`, which runs both ranges since the row
model_agreement_0v90 exists. Every block is schematic. The extracted comp (build/layout/comp.gds)
has no sel and sel_b ports until its layout is redrawn, so signoff cannot extract it.
With bias and ea extracted and comp schematic, the bench read 76.7 against 79.8 mV at tt
in the 1.20 V range and 74.6 against 77.9 mV in the 0.90 V range (tclsh model/model.tcl on
the header and netlist that signoff wrote at tt for a copy of the configuration without
comp's layout key). At tt in the 1.20 V range the schematic run of the
parent commit, before the range, read 76.5 against 78.8 mV (2.3 mV), 157.7 against
164.4 mV and 1.2003 against 1.2010 V. The transistors' undershoot rose 0.7 mV with the
range's switches and the split divider, the model's 0.1 mV. The model's typical block is
written from the tt run of build/sim/final, so it is the schematic's until the comp layout
has its ports.

The bench takes about the CPU time it took before the range. Run side by side on the same
loaded machine at tt on the schematic, the bench took 42.9 s in the 1.20 V range against
42.7 s for the parent commit's bench, and 40.3 s in the 0.90 V range against 37.9 s. With
bias and ea extracted it took 62 to 65 s in the 1.20 V range and 68 to 76 s in the 0.90 V
range with six other processes on the eight cores. The range's switches made the
transistor runs slower (the schematic step from 15.4 to 19.4 s), and two changes won it
back. The decks solve with KLU, which took the char run from 27.1 to 18.7 s and the step
from 35.0 to 32.8 s with bias and ea extracted. The step's figures were unchanged to the
printed digit and the char run's main readings moved by under 0.01 %. The vout and vin
drives of the char run are decade sweeps, so six single frequencies cost two operating
points.

Failures met and fixed:

- The 0.90 V char run stopped on "no crossing" in the soft-start lead. Cause: vout moved by
  the same steps as in the 1.20 V range, so fb fell by 2/3 of each, and the lowest sweep
  put the balance below the start of the vsoft sweep. Fix: the steps are scaled by
  vnom / 1.2, which leaves the 1.20 V run unchanged.
- At ss_cold the bench stopped on "the reset never falls" in both ranges, and so did the
  parent commit's bench on the schematic. Cause: rst (the bias block's ns) falls at
  vin 1.3 V and climbs to 0.53 V again in the last 0.1 us of the 1 us ramp, and the measure
  looked for a fall after the highest point. Fix: the first release, where rst falls under
  half its highest value so far (cases model_release_climb_higher and _lower).
- At ff_hot and ff_cold in the 0.90 V range the bench stopped on "the pass device's body
  couplings exceed its capacitance" at 0.2 to 0.3 V above the 1 mA gate level. Cause: with
  0.3 V more across the pass device, its substrate current grows to a conductance of
  0.16 mS at the inner body, and that current reaches the substrate pin through the body's
  280 Ohm and 5 pF, so its lag read as capacitance in the shares, and the 30 MHz series
  fit of the whole capacitance took it as resistance (137 Ohm). Fix: each current into the
  pin is divided by 1 + rbody y, y being the pin's own current with the pin driven, which
  is exact for the body as the model carries it (cases model_behind_body_*). The whole
  capacitance is read at 1 MHz at every gate level and becomes a table on the pass gate's
  grid. At ff_cold in the 0.90 V range the drain's share is then 0.69 to 0.87 pF at every
  level, where it went negative before. At the operating point at tt in the 1.20 V range
  the shares and the whole capacitance moved by under 0.5 %.
- KLU reports a singular matrix at xdut.xls.pb at every operating point of the char run
  and finishes each by gmin stepping. A 1 GOhm resistor from pb to ground does not clear
  it, and Sparse does not report it. The figures agree with Sparse's to five digits.

Not fixed: the model's power-up peak in the 0.90 V range misses the transistors' by
121.9 mV at ss_cold and 96.1 mV at ff_cold. During the 1 us vin ramp the transistors'
output follows vin up to about 1.0 V and drops to 0.45 V when the ramp ends, before the
soft start brings it to 0.90 V. The 1.20 V target hides the same excursion. The model holds
its loop off until vin_on and carries no path that lifts vout with the ramp. No row judges
the model's power-up in the 0.90 V range. The transistors' peaks, 1.0222 and 0.9984 V on
the schematic with vcore present, are above the plan's 0.99 V for the 0.90 V power-up on
the same 1 us ramp into 900 Ohm.

## Compensation block in the 0.90 V range

In the 0.90 V range the nulling resistor is xm16 in parallel with three series copies of
itself (xm16a to xm16c), so it falls to 3/4. Their gate gz follows nb through the
transmission gate xm17 and xm18 when sel is high and is held at vss by xm19 when sel is
low. In the layout the four copies are one cell placed at one pitch in the replica row
(xm13, xm12, xm16, xm16a, xm16b, xm16c), all with the gate contact at the top and 1.62 um
of field to the next diffusion on each side. The ring stands at the same distance beyond
xm16c, so each copy sees the same ends. xm18 shares xm11's well, and xm17 and xm19 sit
beside it. nb and gz run on Metal2 lines below the switches. nb, ns, nc and gz are
labelled, and sel and sel_b are ports on Metal2. With xm16 and its copies at 1.15 um and
xm11b at 0.5 um (Load-step droop, under Regulation loop) the block is 82.2 x 53.2 um with
41.1 fF of wiring capacitance.

The block bench probes two instances, one with sel low and one with sel high. Each has its
own bias block, n1 source and b6 source, so the two probes share only ideal sources.
Figures from `signoff run signoff/comp.toml` on 7893892 (SIGNOFF PASS, extracted netlist):

| corner | rc_kohm (sel low) | rc_sel_kohm (sel high) | rc_ratio |
|---|---|---|---|
| tt | 24.55 | 17.57 | 0.7155 |
| ss_cold | 26.78 | 19.16 | 0.7154 |
| ss_hot | 28.16 | 20.08 | 0.7128 |
| ff_hot | 23.03 | 16.47 | 0.7152 |
| ff_cold | 21.22 | 15.22 | 0.7176 |

The figures below this point are from the block as first drawn for the 0.90 V range, with
xm16 at 1 um and Cc at 0.73 pF, b6 tied to vbp in the bench (81.6 x 53.2 um, 42.3 fF):

| corner | rc_kohm (sel low) | rc_sel_kohm (sel high) | rc_ratio |
|---|---|---|---|
| tt | 22.31 | 16.14 | 0.7233 |
| ss_cold | 24.08 | 17.42 | 0.7235 |
| ss_hot | 25.16 | 18.16 | 0.7218 |
| ff_hot | 21.01 | 15.18 | 0.7228 |
| ff_cold | 19.79 | 14.33 | 0.7241 |

At the crossing ff_cold_slowrc (`signoff sim bench/crossings_comp.toml comp_block
--corner ff_cold_slowrc`) the bench reads 22.99 kOhm, 16.63 kOhm and 0.7232. The other
fourteen crossings were not run. The sel-low figures moved by up to 1% from the earlier
layout because xm16a's drain now also sits on n1.

In the whole loop with the extracted ea, bias and comp (`signoff sim signoff/polrail.toml ac
--corner tt --at vsel=0,1`), the zero holds its place in both ranges:

| range, load | rc_kohm | wz_over_wt | pm_deg | ugf_mhz |
|---|---|---|---|---|
| 1.20 V, 1 mA | 19.30 | 1.103 | 108.4 | 9.30 |
| 1.20 V, 10 mA | 19.21 | 1.127 | 110.7 | 9.18 |
| 0.90 V, 1 mA | 14.98 | 1.120 | 102.8 | 11.95 |
| 0.90 V, 10 mA | 14.93 | 1.155 | 106.0 | 11.68 |

Findings:

- The ratio reads 0.722 to 0.724 and not 0.750. The resistances are not the cause. A DC
  sweep of n1 on the schematic at tt, with nc held at n1, gives 22.85 and 17.14 kOhm
  (ratio 0.7501). The bench reads the real part of the n1 impedance through cc. Capacitance
  at n1 and along the chain lowers that reading by about (1 + C/Cc)^2, and in the sel-high
  range the gate capacitance of the three conducting copies adds to C. The read at tt is
  0.9% low with sel low and 2.7% low with sel high between 2 and 20 MHz, and 0.7256 at
  200 MHz on the schematic. Below about 1 MHz the 10 GOhm rshunt on every node adds to the
  real part, so no lower read frequency is clean. The row keeps the 200 MHz read, which is
  the same read as the sel-low row, and the margin to the 0.70 limit is 0.022. These
  figures come from scratch decks under /tmp that are not kept.
- The layout passed DRC and LVS at its first build (12 devices and 7 ports match). Each
  range switch has its own line, nb at 10.4 um and gz at 11.2 um. The drain and source
  stripes drop to those lines on Metal1, so no Metal2 line crosses another one.

## Fixed nulling resistor, compared

bench/comp_rc.spice replaces xm16 with four rppd segments (1 um x 20.4 um) and keeps Cc,
the gate capacitor and one bias unit from vin, so the regulator can be run with a fixed
resistor beside the tracking one (`make compare-rc`, doc/compare-rc.md). It is a bench
block and no product option.

- The first fixed resistor, four 18 um segments sized at 260 Ohm/sq for the 18.9 kOhm that
  the ac bench reads for xm16 at tt, gave wz/wt 1.39 at tt, and 23 um gave 0.85. Cause: the
  bench reads Rc from node voltages with the loop attached, about 8% below the resistor's
  own value (21.2 kOhm read 19.6 kOhm), and wt itself rises with Rz through the zero. Fix:
  the length is set on the bench's wz/wt at tt (20.4 um, 1.11 and 1.12 at 1 and 10 mA).
- The fixed resistor misses the zero_tracking row at ff_cold_slowrc (wz/wt 0.944 at 1 mA,
  0.957 at 10 mA, against 0.96) and reaches 1.31 at ss_hot_fastrc. Cause: with a
  constant-gm bias both resistors cancel in wz/wt, which is left with gm1 RB, and that
  moves with the pair's inversion level where transistors and passives part. No Miller
  capacitance was added, because the fixed block already holds 104.5 deg or more at every
  corner, so its unity gain (7.20 against 7.36 MHz at ss_hot) and undershoot (102.0 against
  101.8 mV at ss_hot) stay level with the tracking block's. The product keeps xm16. Run
  again on the present circuit (four-finger tap switches, replica on b6), the fixed block
  reads 0.98 to 1.33 and holds the row at every corner, by 0.016; in the 0.90 V range it
  reads 1.08 to 1.43 against the row's 1.44 (doc/compare-rc.md).
