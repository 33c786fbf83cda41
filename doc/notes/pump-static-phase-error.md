# Pump static phase error over vtune and mismatch

## Seen
The detector and pump deck (`benches/pfd_cp.sp`) judges the static phase error, the input skew that cancels the pump's net charge in one locked reference cycle, at codes 28 and 20 and vtune 0.35, 0.6 and 0.85 V (limit 30 ps, 20 mismatch samples, every corner). The first loop's detector and pump gave 20.5 to 69.9 ps over 20 samples at tt, at codes 28 and 13, always worst at code 13. Without mismatch it gave 41.6 ps at tt, 42.4 ps at slow and 40.0 ps at fast, worst at 0.35 V, and the error fell by about 48 ps from 0.35 to 0.85 V at code 13.

## Cause
Four parts added up.

The dump buffer's systematic offset (dump 4.9 mV above vtune at 0.35 V and 5.5 mV below it at 0.85 V, tt) acted on the source drain nodes sp and sn, which each pulse moves from the dump voltage to vtune. About 1 fC goes into the filter for each millivolt, so the offset set most of the slope over vtune. The same buffer's random offset later turned out to be worth about 2 ps a millivolt in every mismatch sample.

Up and down reached their switches through paths of different depth, three inversions to the PMOS switch and two to the NMOS switch, with an OR gate for the force inputs in each. A timing offset of about +10 ps was common to both codes, and mismatch in the small cells moved it by -17 to +9 ps.

The detector's flip-flops were kit cells of 0.42 to 1.1 um devices, with 0.2 to 0.3 ns from clock or reset to output. Their mismatch alone moved the up-minus-down width by up to 18 ps.

The deck measured the charge at an input skew far from lock, -48 ps at tt and -106 ps at slow. Over the one-sided part of the pulse the idle source's current runs into the dump node, which rose by about 30 mV (0.5 pF) and was still off when the switches changed over. The charge is therefore not linear in the skew. At slow and code 28 the figure at 0.85 V fell from 23.9 to 8.8 ps when the skew at the detector pins moved from -106 to -56 ps.

## Fix
The detector and pump were reworked as the design review asked.

| Part | Change |
|---|---|
| Flip-flops | A copy of the kit's set-reset flip-flop in the detector (`pfd_flop`), D tied high, no scan input, every device six times as wide. The force lines drive its set input, so they are out of the up and down paths. |
| Paths | Up leaves from Q and down from Q_N, and each passes five inverters of equal sizes, 2u/1u to 12u/8u, two and three in the detector, three and two in the pump. Loads and wires on each stage match. |
| Trim | The fourth stage's PMOS is 9.5 um in both paths, which brings the nominal figure to within 6 ps of zero at every corner. |
| Injection | Half-size dummy switches on vtune, driven by the dump gates. |
| Dump buffer | Long mirror loads (PMOS 8u/4u, NMOS 2u/16u), a 32u/2u NMOS pair, and level shifters of 16u/4u with 8u/8u sinks, for under 1 mV of offset from mismatch. |
| Clock and reset drivers | buf_4 into each flip-flop clock, and2_2 for the shared reset. |
| Deck | Codes 28 and 20 (the lowest code calibration accepts). The reference starts 88 ps ahead of fb, which puts the detector pins within 1 ps of zero skew at tt. A second transient moves fb to the skew that cancels the first one's charge, so the figure is taken within a few picoseconds of the locked skew at every corner. |

Without mismatch the figure is now 0.2 to 3.4 ps at tt, -5.8 to 1.4 ps at slow and 0.7 to 4.8 ps at fast, and it changes by under 8 ps over vtune and code (`signoff sim signoff/pll.toml pfd_cp --corner C --samples 0`, schematic).

## Attempts
Every figure is schematic, from `benches/pfd_cp.sp`. Rows 1 to 3 came before this rework, with codes 28 and 13 and the deck's first skew. Rows 4 to 9 ran codes 28 and 20 with one transient per case, rows 10 to 13 with the two-pass deck. Ranges run over the six cases of one run.

| # | Change | tt | slow | fast |
|---|---|---|---|---|
| 1 | long mirror loads in the dump buffer | 32.3 ps | 26.2 ps | 32.6 ps |
| 2 | 1 with a narrower up and down pull-down | 21.3 ps | 8.4 ps | 23.9 ps |
| 3 | 2 with every switch-drive device twice as wide | 30.2 ps | not run | not run |
| 4 | kit set-reset flip-flops, five inverters in each path, dummies, loads of 1 | -14.8 to -19.5 ps | not run | not run |
| 5 | 4 with the last stage's PMOS 11 um | -5.3 to -10.1 ps | not run | not run |
| 6 | 4 with the last two stages' PMOS 12 um | 7.9 to 12.0 ps | not run | not run |
| 7 | 4 with the last stage's PMOS 12 um and the fourth 10 um | -0.9 to 2.9 ps | 2.7 to 17.7 ps | -0.5 to 2.0 ps |
| 8 | 7 with stronger dump gates (NAND PMOS 8 um, NOR NMOS 4 um) | not run | 6.1 to 23.9 ps | not run |
| 9 | 7, mismatch, 9 samples | -23.5 to 15.4 ps | not run | not run |
| 10 | 7 in the two-pass deck | not run | -6.8 to -14.7 ps | not run |
| 11 | 10 with the flip-flops six times as wide, buf_4 clock and and2_2 reset drivers | 3.3 to 5.9 ps | -4.5 to 5.8 ps | 3.2 to 6.3 ps |
| 12 | 11, mismatch, 6 samples | -14.2 to 28.4 ps | not run | not run |
| 13 | 11 with the larger dump buffer pair and level shifters | 2.7 to 6.3 ps | -1.2 to 5.7 ps | not run |

Attempt 8 only moved the whole range, so the slope at slow did not come from the dump gates' edges. A transient of attempt 7 at slow showed the dump node 30 mV above vtune during the overlap at both 0.35 and 0.85 V, and the up-minus-down current over the overlap 1.1 uA at 0.35 V and 4.4 uA at 0.85 V, where the forced currents differ by -2.1 uA. The figure then depended on the skew at which it was taken, which led to the two-pass deck.

In attempt 9 the per-sample mean moved from -18 to +14.5 ps. In the worst sample the up flip-flop set 6.9 ps late and cleared 11.6 ps early, while the down flip-flop moved by under 2 ps, and the first inverter after it added 4.3 ps. Everything from the detector output to the switch gates added under 3 ps. That led to the wider flip-flop of attempt 11.

In attempt 12 the figure followed the dump offset of each sample. Sample 1 had a dump offset of +1.9, -3.2 and -5.4 mV at 0.35, 0.6 and 0.85 V and errors of 8.3, 2.4 and -7.2 ps at code 28, sample 6 had +2.0, +3.7 and +6.4 mV and 14.0, 16.3 and 28.4 ps. The level shifters (4u/1u, 2 mV of threshold spread each) and the pair (16u/1u) set that offset, which led to attempt 13.

## Mismatch
The reworked detector and pump, with the two-pass deck, ran with the same 20 seeds at tt and with the first 14 and 9 of them at slow and fast before the time ran out (`signoff sim signoff/pll.toml pfd_cp --corner C --samples 20`, schematic, one run at each corner, stopped by hand at slow and fast). The flag's first delay cells changed afterwards (see the note on the missed wide flag), which leaves every other device's draw unchanged (sample 9's dump and replica offsets agree to 0.01 mV).

| Corner | Samples | Worst of each sample | Largest | Spread of the sample means (sd) | wide_in_lock |
|---|---|---|---|---|---|
| tt | 20 | 2.9 to 23.7 ps | 23.7 ps | 9.9 ps | 0 in all |
| slow | 14 | 5.8 to 32.1 ps | 32.1 ps | 13.6 ps | 0 in all |
| fast | 9 | 2.2 to 15.1 ps | 15.1 ps | 8.3 ps | 0 in all |

At slow, sample 9 gives 32.1 ps (code 20, 0.85 V) and samples 7, 8 and 13 give 28.9, 29.2 and 28.4 ps, so the row is not met at slow. The error of a sample is nearly the same at both codes and all three vtune values, so it is a timing-like charge, and it scales by about 1.5 from tt to slow.

The flip-flops no longer set it. In tt sample 9 (-12.3 ps at code 28, 0.6 V) the up and down widths at the flip-flops' state nodes moved by -0.9 and -0.6 ps against the run without mismatch, and the widths at the switch gates by -2.4 and -1.0 ps, yet the net charge moved by -1.7 fC, about -8.5 ps. The charge gathers over the overlap and at turn-off. What moves it is the source node of each array, which sits at a different voltage when its current runs through the dump switch than through the output switch. Each switch drops 0.13 to 0.16 V at vtune 0.6 V, and the on-resistances of the two switches of a pair differ. The kit draws each device's length with 2 nm of spread, 1.5 % of 0.13 um, and the threshold adds under 1 %, so the two drops differ by about 4 mV (one sd). The source node's capacitance carries that difference into the filter once a cycle, the same path as the dump offset. At tt and 0.6 V, code 28, the nodes moved as below (dump switch minus output switch, with the sample's dump offset of -0.1 to -1.7 mV included):

| Sample | sp | sn | Figure at tt |
|---|---|---|---|
| no mismatch | -0.3 mV | -0.1 mV | 3.4 ps |
| 8 | -5.7 mV | -4.3 mV | -18.8 ps |
| 9 | -7.6 mV | +0.7 mV | -19.9 ps |
| 7 | +3.5 mV | +2.2 mV | 20.2 ps |
| 16 | +10.5 mV | +0.7 mV | 23.7 ps |

The next step is a smaller drop across longer switches of the same resistance spread, for example each switch as four repeated instances of twice the length and four times the width, with the dummies and drivers scaled to match, then the 20 samples at every corner again.

The dump buffer later gained a code-following sink and a 4 pF dump capacitor (see the note on the pump charge at large phase errors). With the same 20 seeds at slow the worst case of each sample is 4.4 to 24.9 ps, against 4.5 to 30.2 ps in the run before that change (`signoff sim signoff/pll.toml pfd_cp --corner slow --samples 20`, schematic), so the row is now met at slow. At tt the same run gives 1.7 to 22.8 ps against 3.5 to 21.2 ps.

At fast the same change moved the case of code 20 and vtune 0.32 V by +8.3 to +13.0 ps in samples 1 to 4, and sample 4 gave 33.2 ps. The larger output PMOS of the dump buffer had pushed its PMOS input pair toward triode and doubled the dump offset there (see the note on the pump charge at large phase errors). With that PMOS at 12u/0.26u the 20 samples at fast give 2.3 to 17.7 ps and wide_in_lock 0 (`signoff sim signoff/pll.toml pfd_cp --corner fast --samples 20`, schematic), but slow sample 10 gives 32.8 ps. With the PMOS at 12u/0.26u and the loads of the PMOS input pair at 6u/16u, the samples that were worst at either corner give the figures below (the sign-off deck of each sample run alone, schematic). This last version is the pump now.

| Sample | PMOS 24u/0.26u | PMOS 12u/0.26u | PMOS 12u/0.26u, loads 6u/16u |
|---|---|---|---|
| fast 2 | 8.6 ps | 12.2 ps | 8.7 ps |
| fast 4 | 33.2 ps | 16.8 ps | 17.5 ps |
| fast 10 | not run | 17.7 ps | 14.2 ps |
| slow 2 | 22.4 ps | not run | 21.1 ps |
| slow 4 | 24.8 ps | not run | 19.9 ps |
| slow 5 | 24.0 ps | not run | 19.2 ps |
| slow 10 | 24.9 ps | 32.8 ps | 21.8 ps |
| slow 19 | 19.4 ps | not run | 19.9 ps |
| slow 20 | 23.1 ps | not run | 21.3 ps |

A PMOS of 20u/0.26u with the old loads gave 28.2 ps in slow sample 10.

In the clean-clone sign-off run of this version (`pfd_cp`, 20 mismatch samples at every corner, schematic)
the worst case of each sample is 1.8 to 21.9 ps at tt, 6.0 to 21.8 ps at slow and 1.1 to 17.5 ps at fast,
and `wide_in_lock` is 0 in all 60 samples, so the row is met at every corner.

