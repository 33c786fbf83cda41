# Pump replica loop rang

## Seen
The pump's replica loop, in which the amplifier XMA1 to XMA8 drives `vbp` and the replica leg returns
`vrep` to it, had no compensation of its own. Opened at the amplifier's output and read by double
injection (`python3 -m sim.stability --only cp_replica --pump 24 0.5` on the pump of 2c2df1b,
schematic), it crossed unity at 23 MHz with 16.9 degrees of phase margin and 6.4 dB of gain margin at
tt, at 18 MHz with 13.8 degrees and 4.9 dB at slow, and at 31 MHz with 16.9 degrees and 6.4 dB at
fast. At code 20 and vtune 0.72 V the margins were negative at tt and fast, and a kick at `vbp` grew
1.7 times every 50 ns at fast (Stability of the loops inside the blocks, Results).

## Cause
The amplifier drives the gates of every up source, about 7 pF, from its own output resistance, and
the replica leg's drain node `vrep` makes a second pole not far above it. Nothing split the two.

## Attempts
The attempts were read with a loop-gain deck of the same form, opened at the amplifier's output, with
an ideal capacitor and resistor in place of the kit's, on the work tree at 2c2df1b (schematic). That
deck is not in the repository, and its data were read with `sim.stability`'s margin reading. The
first rows are at code 24 and vtune 0.5 V, and the others give the worst of codes 20 and 63 and vtune
0.32 and 0.72 V.

| Compensation | Corner | Unity (MHz) | Phase margin (deg) | Gain margin (dB) |
|---|---|---|---|---|
| 5 pF from `vbp` to vdd, code 24 | fast | 18.2 | 28.1 | 12.9 |
| 2 pF Miller from `vrep` to `vbp`, code 24 | fast | 5.6 | 66.9 | 16.3 |
| 4 pF Miller, code 24 | fast | 3.0 | 74.5 | 16.9 |
| 8 pF Miller, code 24 | fast | 1.5 | 78.8 | 17.4 |
| 2 pF Miller | fast | 9.2 | 51.2 | 9.0 |
| 2 pF Miller with 2 kohm | fast | 9.1 | 63.7 | 18.2 |
| 2 pF Miller with 5 kohm | fast | 9.8 | 80.4 | 19.8 |
| 3 pF Miller | fast | 6.4 | 58.8 | 9.9 |
| 3 pF Miller | tt | 4.0 | 65.5 | 12.3 |
| 3 pF Miller | slow | 2.2 | 68.6 | 15.5 |
| 3 pF Miller with 2 kohm | fast | 6.3 | 72.2 | 21.4 |
| 3 pF Miller with 5 kohm | fast | 3.5 | 89.3 | 20.0 |
| 3 pF Miller with 2.07 kohm | tt | 3.9 | 74.1 | 20.3 |
| 3 pF Miller with 2.07 kohm | slow | 2.2 | 72.9 | 20.1 |

A capacitor from `vbp` to the supply only lowers the first pole, and at 5 pF the loop still had 28
degrees. A Miller capacitor across the replica leg splits the poles, but without a resistor its
right half-plane zero took the gain margin under 10 dB at fast, code 20 and 0.72 V, with 2 or 3 pF.
Larger capacitors raise the phase margin but slow the loop that keeps the up sources matched to the
down sources as vtune moves.

## Fix
A 3 pF Miller capacitor from `vrep` to `vbp` with a 2 kohm resistor in series (XMRC, XMRZ), which
moves the zero into the left half-plane. Of the pairs tried it gave the largest gain margin at the
worst case (21.4 dB at fast, code 20, 0.72 V) with over 70 degrees of phase margin. With 5 kohm the
phase margin passed 89 degrees with less gain margin, and 2 pF with 2 kohm left 18.2 dB. The
resistor is the filter's own segment (rppd 1 by 7.86 um). With the kit's parts the bench reads 69.4
to 74.6 degrees and 18.8 to 20.7 dB at the worst case of each corner (Stability of the loops inside
the blocks, Results).

## What the change moved
The compensation steadies `vbp` through a pump pulse, so the pump delivers more of its forced charge
into the free filter. The pump's pulse gain that the model takes (`sim.model.block_benches`, schematic
pump, extracted bank) rose from 0.875 to 0.898 at tt, from 0.840 to 0.849 at slow and from 0.914 to
0.946 at fast between 2c2df1b and 61641dc. With the dump buffer's zero resistor at 16 kohm as well
(Stability of the loops inside the blocks, Dump buffer) it is 0.922, 0.877 and 0.958.

The static phase error without mismatch, the worst of pump codes 28 and 20 and vtune 0.32, 0.6 and
0.72 V (`signoff sim signoff/pll.toml pfd_cp --samples 0` at each corner, schematic), hardly moved.

| Corner | 2c2df1b (ps) | 61641dc (ps) | With the dump buffer and reference amplifier mended (ps) |
|---|---|---|---|
| tt | 5.37 | 5.58 | 5.56 |
| slow | 3.58 | 3.59 | 3.68 |
| fast | 5.30 | 5.32 | 5.07 |

The tune step (`benches/tune_step.sp`) measures the oscillator's load on vtune and the varactors'
lag, and gave the same figures before and after, as it holds no pump.
