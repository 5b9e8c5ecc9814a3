# polrail

polrail is a capless point-of-load linear regulator for IHP SG13G2. It takes 3.0 to 3.6 V
and gives 1.20 V at 1 to 10 mA to a fast digital load, with 50 pF of MIM capacitance on
chip and no external capacitor. The pass device is an NMOS source follower driven by a
two-stage Miller error amplifier. The amplifier is lead-compensated by a triode MOS nulling
resistor whose gate bias comes from a replica of the second stage, so the zero follows the
loop's unity-gain frequency over process and temperature. A keyed test mode turns the loop
into a unity-gain buffer of a tester-forced 1.20 V, so a production tester reads the
amplifier offset at a sense pin and screens each die's accuracy in microseconds.

```
 vin ──┬──────────────┬─────────────────────────┬──────────────────── vin
   ┌───┴───┐ vbp  ┌───┴──────────────────┐      │ ┌────────────┐
   │ bias  ├─────▶│ ea: PMOS pair, NMOS  │  g   │ │ pass       │
   │ beta  │      │ mirror, NMOS CS 2nd  ├──────┴▶│ NMOS       ├──┬────────┬────────── vout
   │ mult. ├──┐   │ stage, vout-coupled  │        │ follower   │  │        │
   └───────┘  │   │ PMOS pull-up         │◀── vout└────────────┘  cout     r1 ┤├ c1
              │   └──┬──────┬─────┬──────┘                       50 pF     │
              │   n1 │   inp│     │inn = fb ◀────────────────────────────────┤── 32k ── tg_fbs ── vout
              │  ┌───┴────┐ │     │                                       r2 ┤├ c2
              └─▶│ comp:  │ ├─ 19.6k ─┬─ tg_ref ─── vref (0.6 V)             tg_div x 6
                 │ Q16,Cc,│ │ 0.73 pF │                                      vss
                 │ Q12/13,│ │         └─ tg_force ─ force (tester, 1.20 V)
                 │ Cg     │ vout ── tg_sense ── 40k ── sense (tester)
                 └────────┘
  tm, tm_b (vcore logic) ─▶ lshift: level shifter, vcore-good detector, break-before-make ─▶ switches
  tck, tdi, rst_n ─▶ polrail_tm (rtl/polrail_tm.sv) ─▶ tm, tm_b
```

## Results

Every figure below is the worst over the corners (tt 3.3 V 27 C; ss 3.0 V -40 C and 125 C;
ff 3.6 V 125 C) and, where the row asks, over 20 fixed-seed mismatch samples. All come
from one run of `signoff run signoff/polrail.toml` (signoff 1.6c) on this revision, on the
schematic netlists with wire-load estimates; nothing is from a model or an extracted layout
yet. The verdict of that run is SIGNOFF OPEN: every row below is met, and the open items are
the parts in signoff/pending.

| requirement | limit | worst | where |
|---|---|---|---|
| output voltage, mean +/- 3 sigma, 3.0 and 3.6 V, 1 and 10 mA | 1.176 to 1.224 V | 1.1903 V | ff_hot, 10 mA, 3.0 V |
| phase margin, 1 and 10 mA | >= 55 deg | 89.0 deg | ff_hot, 1 mA |
| unity-gain frequency, 10 mA | >= 5 MHz | 6.54 MHz | ss_hot |
| undershoot, 1 to 10 mA in 10 ns | <= 120 mV | 116.3 mV | ss_hot |
| recovery to within 10 mV | <= 1 us | 0.084 us | ss_cold |
| supply rejection, 100 kHz, 10 mA | >= 30 dB | 49.7 dB | ss_hot |
| quiescent current (tt) | <= 350 uA | 247.9 uA | tt, 10 mA |
| test-mode prediction error, 1 mA | <= 4 mV | 1.653 mV | ff_hot, sample 13 |
| screen time | <= 1000 us | 5.337 us | ss_hot, sample 5 |
| regulates after power-up, typical | 1.176 to 1.224 V | 1.1997 V | tt |
| regulates after power-up | 1.176 to 1.224 V | 1.1996 V | ff_hot |
| start-up after 1 us and 200 us ramps | <= 50 us | 0.011 us | ss_hot, 1 us ramp |
| phase margin, stretch | >= 65 deg | 89.0 deg (met) | ff_hot, 1 mA |
| undershoot, stretch | <= 90 mV | 116.3 mV (missed) | ss_hot |
| vout through test-mode entry, exit and reset | 1.176 to 1.32 V | 1.1869 to 1.2471 V | ss_cold, ff_hot |
| vout with vcore absent, latch pushed either way | 1.176 to 1.32 V | 1.1997 to 1.1999 V | ff_hot, ss_hot |
| phase margin in test mode | >= 45 deg | 58.3 deg | ff_hot, 1 mA |

The model agreement, the logic bench and reset test, and the flow's rows have no bench yet;
they stand in signoff/pending with the other parts not built. Design notes, with each failure
met and its fix, are in docs/design-notes.md; the review's findings and the runs that show
them are in docs/design-review.md.

## Use

    make            # the whole regulator with its logic at typical (bench reg)
    make check      # the project's tests: the logic's unit test and the bench measurements

`make signoff` runs `signoff run signoff/polrail.toml`, every corner and sample, in about five
minutes on 8 cores. While designing, `signoff sim signoff/polrail.toml BENCH --corner tt`
runs one bench at one corner.

## Tools

The project needs the `signoff` command, which is the project's sign-off: only a last line
of SIGNOFF PASS is signed off. It also needs ngspice 45 with XSPICE and the Icarus
co-simulation plug-in (ivlng), Icarus Verilog, Tcl 8.6, and the IHP SG13G2 kit
under $PDK_ROOT.

| path | contents |
|---|---|
| spice/ | one block a file: bias, ea, comp, pass, divider, tgate, lshift, and the top polrail |
| bench/ | ngspice decks, their measurement includes, and the logic's co-simulation harness |
| rtl/ | polrail_tm.sv, the test-mode key logic |
| signoff/ | polrail.toml, the locked limits, and the pending list |
| tests/ | the logic's unit test, and known-answer cases for the bench measurements |
| docs/ | design notes and the design review |
