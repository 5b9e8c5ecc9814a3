# polrail

polrail is a capless point-of-load linear regulator for IHP SG13G2. It takes 3.0 to 3.6 V
and gives 1.20 V, or 0.90 V when the chip's logic selects the low range, at 1 to 10 mA to
a fast digital load, with 50 pF of MIM capacitance on chip and no external capacitor. The pass device is an NMOS source follower driven by a
two-stage Miller error amplifier. The amplifier is lead-compensated by a triode MOS nulling
resistor whose gate bias comes from a replica of the second stage, so the zero follows the
loop's unity-gain frequency over process and temperature. A keyed test mode turns the loop
into a unity-gain buffer of a tester-forced 1.20 V (or 0.90 V), so a production tester
reads the amplifier offset at a sense pin and screens each die's accuracy in microseconds
with 10 pF at sense.

```
 vin ──┬──────────────┬──────────────────────────┬─────────────────────────── vin
   ┌───┴───┐ vbp  ┌───┴───────────────────┐      │ ┌────────────┐
   │ bias  ├─────▶│ ea: PMOS pair, NMOS   │  g   │ │ pass       │
   │ beta  │ rst  │ mirror, NMOS CS 2nd   ├──────┴▶│ NMOS       ├──┬───────┬────────── vout
   │ mult. ├─────▶│ stage, push-pull gate │        │ follower   │  │       │
   │ start │      │ drive coupled to vout,│◀── vout└────────────┘ cout   4 seg ┤├ 1.2 pF
   └───────┘      │ pull-up bias b6,      │                      50 pF     ├── t09 ─ tg_s09 ──┐
        │         │ soft start            │                              2 seg ┤├ 2.4 pF      │
        │ vbp     └──┬──────┬─────┬────┬──┘                                ├── t12 ─ tg_s12 ──┤
        │         n1 │   inp│  fb │ b6 │                               6 seg ┤├ 0.65 pF     │
        │  ┌─────────┴┐     │     │    │                                 tg_div x 6         │
        └─▶│ comp:    │◀────┼─────┼────┘                                  vss                │
           │ Q16, and │     │     └──────────────────────────────────────────────────────────┘
           │ 3 x Q16  │     │     fb ◀── 32k ── tg_fbs ── vout
           │ on sel,  │     ├─ 19.6k ─┬─ tg_ref ─── vref (0.6 V)
           │ Cc, Cg,  │     │ 1.6 pF  └─ tg_force ─ force (tester, 1.20 or 0.90 V)
           │ replica  │     vout ── tg_sense ── 40k ── sense (tester)
           │ on vbp+b6│
           └──────────┘
  tm, tm_b (vcore logic) ─▶ lshift: level shifter, vcore-good detector, break-before-make ─▶ switches
  vsel, vsel_b (vcore)   ─▶ lshift: range channel, held at 1.20 V without vcore ─▶ sel, tap switches
                            lshift: vcore-good detector ─▶ por_n (vcore domain, power-on reset)
  tck, tdi, rst_n, por_n ─▶ polrail_tm (rtl/polrail_tm.sv) ─▶ tm, tm_b
```

## Results

The error amplifier (ea), the bias block and the compensation network (comp) are drawn in
Magic, and every whole-circuit bench simulates their C-only extractions. The pass device,
the divider, the switches, the level shifter and the top stay schematic. signoff therefore
labels each whole-circuit row "met on the schematic" (not every cell has a layout),
although the core in it is the extracted one.

Every figure below is the worst over the signed corners (tt 3.3 V 27 C; ss 3.0 V -40 C
and 125 C; ff 3.6 V 125 C and -40 C) and, where the row asks, over 20 fixed-seed mismatch
samples. All come from one run of `signoff run signoff/polrail.toml` (signoff 1.6c) on
revision 7893892, whose last line is SIGNOFF OPEN: every row is met except the four
100 ns line-edge rows, which stand in signoff/pending. `.ci/run` on c50f74d gave the same
values. The transistor rows are from the
extracted core, the model rows from the real-number model characterised on it at each
corner, and the flow's from the routed logic. The crossings (sf and fs at both ends of
supply and temperature, ss and ff at the other ends, and transistors against passives)
are in doc/crossings.md, for the 1.20 V range before the 0.90 V range was added, and
were not rerun after the pull-up mirror moved to 0.5 um and b6 gained its supply-slew
cascode. doc/compare-rc.md predates that change too.

### 1.20 V range

| requirement | limit | worst | where | from |
|---|---|---|---|---|
| output voltage, mean +/- 3 sigma, 3.0 and 3.6 V, 1 and 10 mA | 1.176 to 1.224 V | 1.1903 to 1.2080 V | ff_hot, 10 mA, 3.0 V; ss_hot, 1 mA, 3.6 V | extracted core |
| phase margin, 1 and 10 mA | >= 55 deg | 92.0 deg | ff_hot, 1 mA | extracted core |
| unity-gain frequency, 10 mA | >= 5 MHz | 6.61 MHz | ss_hot | extracted core |
| undershoot, 1 to 10 mA in 10 ns | <= 120 mV | 82.2 mV | ss_hot | extracted core |
| recovery to within 10 mV | <= 1 us | 0.064 us | ss_hot | extracted core |
| supply rejection, 100 kHz, 10 mA | >= 30 dB | 60.3 dB | ss_cold | extracted core |
| quiescent current (tt) | <= 350 uA | 315.6 uA | tt, 1 mA | extracted core |
| test-mode prediction error, 1 mA | <= 4 mV | 0.802 mV | ff_hot, sample 19 | extracted core |
| screen time | <= 1000 us | 5.327 us | ss_hot, sample 6 | extracted core |
| regulates after power-up, typical | 1.176 to 1.224 V | 1.1998 V | tt | extracted core |
| regulates after power-up | 1.176 to 1.224 V | 1.1997 V | ff_cold | extracted core |
| start-up after 1 us and 200 us ramps | <= 50 us | 0.959 us | ss_cold, 1 us ramp | extracted core |
| phase margin, stretch | >= 65 deg | 92.0 deg (met) | ff_hot, 1 mA | extracted core |
| undershoot, stretch | <= 90 mV | 82.2 mV (met; ff_hot 72.6 mV) | ss_hot | extracted core |
| line transient, vin 3.6 to 3.0 V and back in 1 us, 1 and 10 mA | 1.176 to 1.224 V | 1.1968 to 1.2032 V | ss_cold, ss_hot | extracted core |
| line transient, the same in 100 ns | 1.176 to 1.224 V | 1.1654 to 1.2243 V (not met, pending) | ss_hot, ff_hot | extracted core |
| vout through test-mode entry, exit and reset | 1.176 to 1.32 V | 1.1937 to 1.2288 V | ss_hot, ff_hot | extracted core |
| vout after power-up with rst_n high, flops started either way, vin or vcore first | 1.176 to 1.32 V | 1.1941 to 1.2004 V | ss_cold, ss_hot | extracted core |
| switches normal after that power-up (1 = held) | >= 1 | 1 | every case | extracted core |
| power-on reset held after vcore reaches 0.6 V | >= 0.2 us | 0.761 us | ff_hot | extracted core |
| vout with vcore absent, latch pushed either way | 1.176 to 1.32 V | 1.1997 to 1.2000 V | ff_cold, ss_hot | extracted core |
| power-up peak, ramps of 1, 10, 200 us, 120 Ohm and 1.2 kOhm | <= 1.32 V | 1.2011 V | ff_cold, 1 us, 1.2 kOhm | extracted core |
| power-up peak of the whole circuit with its logic | <= 1.32 V | 1.2004 V | ss_hot | extracted core |
| release overshoot, 10 to 1 mA in 10 ns | <= 120 mV | 80.6 mV | ss_hot | extracted core |
| zero over unity-gain frequency, 1 and 10 mA | 0.96 to 1.44 | 1.193 to 1.269 | ss_hot, 1 mA; ff_cold, 10 mA | extracted core |
| phase margin in test mode | >= 45 deg | 76.3 deg | ff_hot, 1 mA | extracted core |
| model undershoot less transistor undershoot, 10 ns edges | <= 15 mV | 2.02 mV | ss_hot | model and extracted core |
| the same on 1 ns edges | <= 15 mV | 3.23 mV | ss_cold | model and extracted core |
| model power-up peak less the transistors', 1 us ramp, 1.2 kOhm | <= 15 mV | 0.56 mV | ff_cold | model and extracted core |
| model undershoot (120 mV less the 15 mV band) | <= 105 mV | 80.2 mV | ss_hot | model |
| failed checks of the logic bench around the model | 0 | 0 |  | model and RTL |
| unknown outputs after reset, and tm not clear after reset, Icarus | 0 | 0 and 0 |  | RTL |
| routing and DRC violations, stock OpenROAD flow | 0 | 0 |  | routed logic |
| unit test and reset test on the routed netlist | 0 | 0 and 0 |  | routed logic |
| setup slack, slow and fast, 5% derate | >= 0 ns | 38.48 ns | slow | routed logic |
| hold slack, slow and fast, 5% derate | >= 0 ns | 0.13 ns | fast | routed logic |

### 0.90 V range

vsel high selects the 0.90 V range. Each row runs the 1.20 V range's bench at vsel = 1,
except the output voltage, which each dc run reads after a change of range, and the range
change itself.

| requirement | limit | worst | where | from |
|---|---|---|---|---|
| output voltage, mean +/- 3 sigma, 3.0 and 3.6 V, 1 and 10 mA | 0.882 to 0.918 V | 0.8927 to 0.9063 V | tt, 10 mA, 3.0 V; ss_hot, 1 mA, 3.6 V | extracted core |
| phase margin, 1 and 10 mA | >= 55 deg | 89.2 deg | ff_hot, 1 mA | extracted core |
| unity-gain frequency, 10 mA | >= 5 MHz | 8.16 MHz | ss_hot | extracted core |
| undershoot, 1 to 10 mA in 10 ns | <= 120 mV | 80.6 mV | ss_hot | extracted core |
| undershoot, stretch | <= 90 mV | 80.6 mV (met; ff_hot 70.0 mV) | ss_hot | extracted core |
| recovery to within 10 mV | <= 1 us | 0.047 us | ss_hot | extracted core |
| release overshoot, 10 to 1 mA in 10 ns | <= 120 mV | 76.9 mV | ss_hot | extracted core |
| supply rejection, 100 kHz, 10 mA | >= 30 dB | 64.1 dB | ss_cold | extracted core |
| quiescent current (tt) | <= 350 uA | 322.0 uA | tt, 10 mA | extracted core |
| zero over unity-gain frequency, 1 and 10 mA | 0.96 to 1.44 | 1.221 to 1.312 | ss_cold, 1 mA; ff_hot, 10 mA | extracted core |
| test-mode prediction error (1.5 x offset), 1 mA | <= 4 mV | 0.583 mV | ss_hot, sample 20 | extracted core |
| vout through test-mode entry, exit and reset | 0.882 to 0.99 V | 0.8960 to 0.9315 V | ff_hot, ff_cold | extracted core |
| power-up peak, vcore first, ramps of 1, 10, 200 us, 90 Ohm and 900 Ohm | <= 0.99 V | 0.9022 V | ff_cold, 1 us, 900 Ohm | extracted core |
| start-up after 1 us and 200 us ramps, 90 Ohm | <= 50 us | 0.607 us | ss_cold, 1 us ramp | extracted core |
| power-up with vcore late and vsel high, highest vout | <= 1.32 V | 1.2004 V | ss_hot | extracted core |
| line transient, vin 3.6 to 3.0 V and back in 1 us, 1 and 10 mA | 0.882 to 0.918 V | 0.8975 to 0.9029 V | ss_cold, ss_hot | extracted core |
| line transient, the same in 100 ns | 0.882 to 0.918 V | 0.8700 to 0.9226 V (not met, pending) | ss_hot | extracted core |
| range change 1.20 to 0.90 V, lowest vout; settling to 2% | >= 0.882 V; <= 10 us | 0.8998 V; 0.402 us | ff_cold, 10 mA; ss_hot, 10 mA | extracted core |
| range change 0.90 to 1.20 V, highest vout; settling to 2% | <= 1.32 V; <= 10 us | 1.2584 V; 0.526 us | ss_cold, 10 mA | extracted core |
| model undershoot less transistor undershoot, 10 ns edges | <= 15 mV | 2.16 mV | ss_cold | model and extracted core |

doc/compare-rc.md sets the tracking nulling resistor beside a fixed rppd one (`make
compare-rc`, schematic, the signed corners and twelve crossings).

The flow's violation count leaves out the kit deck's chip-wide density rules (AFil, GFil,
the metal and metal-fill density rules, TM1.c/d and TM2.c/d), which a block this small
cannot meet on its own die and which the chip's fill answers; the stretch row
flow_density_items prints how many it left out.

The blocks' own rows (bias current and start-up, the shifter's break-before-make and its
current, the logic's reset in the analog run, the power-on reset's hold) are met too;
signoff prints them. The drawn blocks are signed by their own configurations:
signoff/ea.toml (offset as a 0.6 V buffer), signoff/bias.toml (unit current) and
signoff/comp.toml (nulling resistance in both ranges and their ratio), each with the kit's DRC deck, LVS and a C-only
extraction, at the five signed corners. Design notes, with each failure met and its fix,
are in doc/design-notes.md; the review's findings and the runs that show them are in
doc/design_review.rst, and doc/datasheet.md gives every row over the corners with the
ratings, area, regulation, margins, noise and rejection that an integrator budgets with.

signoff/pending lists what is not built or not met: the specification's own script for
the kit's LU.b and wide-line spacing rules, two constants of the model that are typed
rather than read from a level-shifter run, and the four rows of vin edges of 100 ns
(line_transient_fast, line_transient_fast_high and their 0.90 V pair), which miss by
up to 12 mV after the attempts that doc/design-notes.md records. Both rules are judged
by signoff's drc with the kit's own KLayout deck on every drawn block, and the project
writes no second checker of signoff's checks.

## Views

| view | what it is | command |
|---|---|---|
| SPICE | one hand-written subcircuit a block under spice/, simulated by the benches in bench/ | `signoff sim signoff/polrail.toml BENCH --corner tt --schematic` |
| extracted core | ea, bias and comp drawn by layout/*.tcl and extracted with C only, simulated in every whole-circuit bench | `make layout`, then `make signoff` |
| model | model/polrail.sv, a real-number model for the chip's simulations, its parameters taken by model/model.tcl from the extracted core at a corner | `signoff sim signoff/polrail.toml model --corner tt`; records in doc/model-records.md by `make model-psrr` and `make model-screen` |
| RTL | rtl/polrail_tm.sv, the test-mode key logic, with its unit test, its bench around the model and its reset test | `make check`; `tclsh tests/logic/run.tcl` |
| flow | the logic through the stock OpenROAD flow for ihp-sg13g2 at the slow and fast corners with a 5% derate, and its routed netlist through the unit and reset tests | `make flow` |
| datasheet | doc/datasheet.md and its plots, written from the last whole run, and the layout plots from the current GDS | `make signoff`, then `make datasheet` |

## Use

    make            # the whole regulator with its logic at typical (bench reg)
    make check      # the project's tests: the logic's unit test, the bench measurements,
                    # the scripts that read runs, and the input pair's centroid

`make layout` writes build/layout/ea.gds, bias.gds and comp.gds from the Magic scripts
in layout/, and `make signoff` runs `signoff run signoff/polrail.toml` on them, every
corner and sample, in about 155 core-minutes of CPU (user plus system) and 21 minutes on
8 cores (the run of 7893892). The whole of `.ci/run` on a clean clone of c50f74d took
23.4 minutes on 8 cores and 162 core-minutes, and its polrail figures equal those of
7893892. `make crossings` runs the whole-circuit benches and the ea
and comp block benches at the fifteen crossing corners of bench/crossing_corners.toml,
with the rows' 20 mismatch samples for accuracy and offset_read, on the extracted core
(over an hour; `make crossings-schematic` runs the whole-circuit benches on the
schematic). `make compare-rc` runs ac and step with the comp block replaced by a fixed
rppd nulling resistor (bench/comp_rc.spice, a bench file), beside the product's, and
writes build/compare-rc/table.md. `make startup-ms` runs 1 and 10 ms supply ramps at the
signed corners. `make layout-png` draws doc/layout_BLOCK.png. While designing,
`signoff sim signoff/polrail.toml BENCH --corner tt` runs one bench at one corner.

## Tools

The project needs the `signoff` command, which is the project's sign-off: only a last line
of SIGNOFF PASS is signed off. It also needs ngspice 45 with XSPICE and the Icarus
co-simulation plug-in (ivlng), Icarus Verilog, Tcl 8.6 with tcllib, Magic (layout and
extraction), netgen (LVS), KLayout and its Python module (the kit's DRC deck, the layout
plots and areas), OpenROAD, Yosys and OpenROAD-flow-scripts under $FLOW_HOME, gnuplot
(Debian's gnuplot-nox, for the datasheet's plots), and the IHP SG13G2 kit under $PDK_ROOT.

| path | contents |
|---|---|
| spice/ | one block a file: bias, ea, comp, pass, divider, tgate, lshift, and the top polrail; blocks.inc lists them for the benches |
| bench/ | ngspice decks, their measurement includes, the logic's co-simulation harness, the crossings' and the fixed-resistor comparison's configurations, its bench block and table scripts |
| layout/ | one Magic Tcl script a drawn block (ea, bias, comp), the input pair's centroid check, and the plot and area scripts |
| rtl/ | polrail_tm.sv, the test-mode key logic |
| model/ | polrail.sv, the real-number model, and its characteriser with its decks |
| flow/ | the OpenROAD flow script of the logic, its configuration and constraints |
| signoff/ | polrail.toml, ea.toml, bias.toml, comp.toml, the locked limits, and the pending list |
| tests/ | the logic's unit test, bench and reset test, the scripts' own tests with their cases (cases/), and the planted faults (faults/) |
| doc/ | design notes, the design review table, the crossings, the model records, the datasheet, its script and plots, and the layout plots |
