# Nulling resistor, tracking against fixed

The compensation block (spice/comp.spice) places the zero with a triode MOS resistor, xm16,
whose gate is biased from a replica of the second stage (xm11 to xm13), so that
Rz = Rc - 1/gm7 follows the loop's unity-gain frequency and
wz/wt = 1/(beta Af gm1 Rz) holds over corners. The usual alternative is a fixed poly
resistor sized at typical, with extra Miller capacitance for the slow corner. Both were
simulated in the same regulator, on the schematic, at the same corners and with the same
benches. The fixed block (bench/comp_rc.spice) is a bench file and no product option.

## The two blocks

Both blocks have the same ports (`comp vin vss vbp n1 g sel sel_b`), the same Miller
capacitor and the same 4 pF gate-node capacitor.

| item | tracking (spice/comp.spice) | fixed (bench/comp_rc.spice) |
|---|---|---|
| Rc | xm16, sg13_hv_nmos 1 um / 1 um in triode, gate at vgs12 + vgs13 | four rppd segments, 1 um x 20.4 um, 21.2 kOhm at tt |
| Rc read by the ac bench at wt, tt | 18.8 kOhm | 19.6 kOhm |
| Cc | cap_cmim 22 um x 22 um (0.73 pF) | the same |
| Cc read by the ac bench at wt, tt | 0.83 pF | 0.80 pF |
| wz/wt at tt, 1 and 10 mA | 1.15, 1.18 | 1.14, 1.14 |
| 0.90 V range (sel high) | three series copies of xm16 in parallel | 12 rppd segments (3 Rc) in parallel through a transmission gate (2.5 um NMOS, 2 um PMOS) |
| bias leg from vin | replica xm11 to xm13, one bias unit (5 uA), half from vbp and half from b6 | xm11 into an NMOS diode, one bias unit split the same way, driving nothing |

The fixed resistor was sized at tt for the tracking block's wz/wt there, before the
replica took half its unit from b6, which moved the tracking block's tt figures from 1.10
and 1.13 to those in the table. The ac bench reads
Rc and Cc from node voltages with the rest of the loop attached, so its Rc read is about 8%
below the resistor's own 21.2 kOhm (the kit's typical 260 Ohm/sq on 1.006 um of effective
width, and 35 Ohm at each contact). The segment length was therefore set on the bench's
wz/wt and not on a hand value.

The fixed block's Miller capacitor is the smallest, from the tracking block's 0.73 pF up,
with which the worst of the five signed corners holds 55 deg of phase margin at 1 and
10 mA. At 0.73 pF the worst signed margin is already 105.2 deg (ff_hot, 1 mA), so Cc stays
there and carries no padding. The margin hardly depends on where the zero sits in this
loop: over all 17 corners both blocks hold at least 104 deg while the fixed block's zero
moves from 0.98 to 1.33 wt.

The bias leg is kept in the fixed block as a plain leg of one bias unit, so the quiescent
current is equal: 315.6 and 315.7 uA at 1 mA, 316.4 and 316.5 uA at 10 mA at tt (dc
bench).

In the 0.90 V range both configurations run the same benches at vsel = 1 at every corner.
The tracking block reads wz/wt 1.13 to 1.23 over all 17 corners, and the fixed block 1.08
to 1.43, within 0.01 of the row's 1.44 at ss_hot_fastrc, 10 mA. The worst phase margin is
99.5 deg (tracking, ff_hot) against 97.1 deg (fixed, ss_hot_fastrc), the worst unity-gain
frequency 9.28 against 8.76 MHz (ss_hot), and the worst undershoot 98.5 against 98.9 mV
(ss_hot). These come from the same run's values.csv, which the table script does not read.

## Results

Made by `make compare-rc JOBS=8` on revision 6799b54's circuit, the circuit of the README's run,
which runs

    signoff sim bench/crossings.toml ac step --corner CORNERS --schematic -j 2 --out build/compare-rc/tracking
    signoff sim bench/compare_rc.toml ac step --corner CORNERS --schematic -j 2 --out build/compare-rc/fixed
    signoff sim bench/crossings.toml dc --corner tt --samples 0 --schematic -j 2 --out build/compare-rc/tracking-iq
    signoff sim bench/compare_rc.toml dc --corner tt --samples 0 --schematic -j 2 --out build/compare-rc/fixed-iq

and writes build/compare-rc/table.md with bench/compare_rc_table.tcl. Both configurations
are signoff/polrail.toml with the crossings of bench/crossing_corners.toml; the second
takes comp from bench/comp_rc.spice. The signed corners are tt, ss_cold, ss_hot, ff_hot and
ff_cold. The crossings are ss with fast passives (ss_hot_fastrc, ss_cold_fastrc), ff with
slow passives (ff_hot_slowrc, ff_cold_slowrc), and sf and fs at -40 and 125 C and 3.0 and
3.6 V with typical passives. The run took 21 minutes on eight cores, both ranges.

| figure | corners | tracking (spice/comp.spice) | fixed rppd (bench/comp_rc.spice) |
|---|---|---|---|
| wz/wt, least and greatest | signed (5) | 1.144 (ss_hot iload=1m) to 1.218 (ff_cold iload=10m) | 1.087 (ss_cold iload=1m) to 1.254 (ff_hot iload=10m) |
| wz/wt, least and greatest | crossings (12) | 1.12 (sf_hot_3v6 iload=1m) to 1.245 (fs_cold_3v0 iload=10m) | 0.9755 (ff_cold_slowrc iload=1m) to 1.329 (ss_hot_fastrc iload=10m) |
| phase margin at 1 and 10 mA, worst (deg) | signed (5) | 105.6 (ff_hot iload=1m) | 105.2 (ff_hot iload=1m) |
| phase margin at 1 and 10 mA, worst (deg) | crossings (12) | 106 (ss_cold_fastrc iload=1m) | 104.2 (ss_hot_fastrc iload=1m) |
| unity-gain frequency at 10 mA, worst (MHz) | signed (5) | 7.21 (ss_hot iload=10m) | 7.064 (ss_hot iload=10m) |
| unity-gain frequency at 10 mA, worst (MHz) | crossings (12) | 7.42 (ff_hot_slowrc iload=10m) | 7.581 (ff_hot_slowrc iload=10m) |
| undershoot, 1 to 10 mA in 10 ns, worst (mV) | signed (5) | 101.3 (ss_hot) | 101.3 (ss_hot) |
| undershoot, 1 to 10 mA in 10 ns, worst (mV) | crossings (12) | 98.66 (ff_hot_slowrc) | 98.61 (ff_hot_slowrc) |
| quiescent current, load excluded (uA) | tt | 315.6 (tt iload=1m) to 316.4 (tt iload=10m) | 315.7 (tt iload=1m) to 316.5 (tt iload=10m) |

Every corner gave every figure on both sides.

## Which wins

The tracking block holds the zero where it is meant to be. Its wz/wt spans 1.12 to 1.25
over all 17 corners in the 1.20 V range, against 0.98 to 1.33 for the fixed resistor, and
1.13 to 1.23 against 1.08 to 1.43 in the 0.90 V range. The fixed block stays inside the
project's zero_tracking rows (0.96 to 1.44) at every corner run, by 0.016 at ff_cold_slowrc
in the 1.20 V range and by 0.005 at ss_hot_fastrc in the 0.90 V range. An earlier run of
this comparison, on the circuit before the four-finger tap switches and the replica on b6,
had the fixed block miss the 1.20 V row at ff_cold_slowrc (0.944 at 1 mA), so its margin
there is a matter of a few hundredths either way.

On the loop figures the two blocks are level. The worst unity-gain frequency differs by 2%
(7.21 against 7.06 MHz at ss_hot), the worst phase margin by under 2 deg, and the
undershoot by at most 0.05 mV (101.3 mV both at ss_hot). The bandwidth and droop cost that
a fixed resistor is expected to carry does not appear here, because no Miller capacitance
had to be added for it.

The reason is the bias. The core is a constant-gm beta multiplier on rppd, so gm1 follows
1/RB, and a poly Rc of the same material follows it too: wt moves with 1/(RB Cc) and wz
with 1/(Rc Cc), and both resistors and Cc cancel in the ratio. What is left is the product
gm1 RB, which the beta multiplier holds only as far as the pair's inversion level stays put.
That moves most where transistors and passives part. Slow transistors with fast passives
(more current, less mobility) push the fixed block's ratio up to 1.33, and fast transistors
with slow passives push it down to 0.98. At the signed corners the two effects partly
cancel, and at every process the hot corner reads higher than the cold one, as the
inversion level predicts. xm16's resistance is set by a device carrying a bias unit, so it
moves with the transistors as gm1 does, and the tracking ratio holds across the crossings
as well.
