# Pump charge short at large phase errors

## Seen
In the settling run of the low mode at tt (`benches/settle.sp`, detector, pump, filter and bias in transistors, behavioural oscillator), the loop turned at -815 ps of phase error where the loop model turned at -426 ps. The charge into the filter per reference cycle (C1 dV(vint) plus C2 dV(vtune)) was 40 to 50 % of the pump current times the up-minus-down pulse width once the error passed about 100 ps for a few cycles, while the pulse widths at the detector were right. The ten-cycle run of the high mode at slow (`benches/tencycle.sp`, same sign-off run) corrected 32.0 ps where the loop equations predict 87.7 ps.

We built a short deck (`benches/pump_charge.sp`) with the detector, pump, bias and filter of the static phase error deck, a reference that repeats its cycle, and the feedback held a fixed time early or late for 20 reference cycles. It writes the current into the filter, the pulses and the pump's inner nodes, and we compare the charge of each cycle with the forced pump current times the width difference at the detector outputs. With the pump as it was (tt, code 28, vtune 0.6 V) the charge of cycles 1 to 19 was 0.28 to 0.72 of that (mean 0.44) with the feedback 500 ps early, and taken over the pair of opposite holds of 500 ps it was 0.56 to 0.83 (mean 0.72).

## Cause
Over the one-sided part of each pulse the idle source runs its whole current into the dump node. The dump node had 0.5 pF to ground, and the dump buffer's output could sink only one unit (7 uA, the fixed sink under a small PMOS), so with the down pulse 500 ps longer than the up pulse it took about 100 fC a cycle and gave back about 30 fC. In the run above the dump node sat 190 mV above vtune when the first switch closed and 290 mV above it when both opened, from the fifth cycle on. The source nodes sp and sn move between the dump voltage and vtune at every change-over, so their capacitance carried that offset into the filter against the wanted charge. The other sign only dipped to 139 mV below vtune and recovered within ten cycles, because the buffer's PMOS can source far more than one unit.

Two smaller parts remain after the fix. In this deck vtune rises or falls by 15 to 40 mV over a one-sided pulse of 800 ps, the source node of a closed switch follows it, and that node opens onto a dump node that did not follow, so its capacitance keeps a share of each pulse. The late switch closes on a dump node that the one-sided charge has moved by the charge over the dump capacitance. Both are a first-cycle effect of about 15 % at tt. At slow and vtune 0.85 V the up source has about 0.2 V across it, and in the first cycle of an up pulse 800 ps long the current into the filter over the one-sided part was about 95 uA against 121 uA forced at code 20.

## Fix
The dump node now has about 4 pF (cap_cmim 50u by 50u), and the dump buffer's output stage sinks a code-following current, a half-size copy of the down sources with bit 0 at full size, about half the pump current at every code. Its PMOS is 12u/0.26u and the NMOS loads of the PMOS input pair are 6u/16u, for the reason in the paragraph on the fast corner below. The one-sided charge now moves the dump node by tens of millivolts, and the output stage can both source and sink the average of up to a quarter of the pump current that a held error of 1 ns asks for. The extra current is about 100 uA at code 28.

| Run (`benches/pump_charge.sp`, 20 cycles held) | Before, cycles 1 to 19 | After, cycles 1 to 19 |
|---|---|---|
| tt, code 28, vtune 0.6 V, 500 ps early and late | 0.56 to 0.83, mean 0.72 | not run |
| tt, code 28, vtune 0.6 V, 800 ps early and late | not run | 0.93 to 1.04, mean 0.99 |
| slow, code 20, vtune 0.85 V, 800 ps early and late | 0.57 to 0.64, mean 0.61 | 0.74 to 0.95, mean 0.84 |
| slow, code 20, vtune 0.6 V, 300 ps late against the locked skew | 0.68 to 1.22, mean 0.90 | 0.89 to 1.07, mean 1.00 |
| tt, code 20, vtune 0.35 V, 800 ps early and late | 0.56 to 0.74, mean 0.66 | 0.90 to 1.00, mean 0.97 |
| fast, code 28, vtune 0.35 V, 800 ps early and late | not run | 0.89 to 0.98, mean 0.96 |

The ratios in the table are the difference of the charges of two holds (early and late, or late and none) over the difference of their pulse widths, which takes out the charge at zero width difference. The first cycle of each run, which starts from the operating point, gave 0.84 to 0.86 after the fix at tt and 0.73 to 0.83 at slow. Late pulses at slow and 0.6 V were short only while the dump node dipped (61 mV before the fix) and came back above 1 as it recovered. With the feedback held only early by 800 ps at tt the dump node stayed within -32 to +50 mV of vtune at mid-cycle, against +190 to +220 mV from the fourth cycle on before, at 500 ps.

The ten-cycle run of the high mode at slow (`benches/tencycle.sp`, code 21, 300 ps step, fit of the slow corner, lock error taken as zero) with the 24u output PMOS corrected 44.2 ps where the loop equations predict 88.8 ps, just under the half that the verdict asks for. That run still started its tank with an `.ic` and closed the loop at 25 ns (see the notes on the ten-cycle kick and on the oscillator's bias settling). With the kick and the loop closed at 50 ns the same run corrected 96.7 ps against 87.7 ps, and the model deviated from it by 13.0 % (`sim.loop.ten_cycle`, `sim.model.deviation`, schematic). The charge of its first ten cycles is 0.78 to 0.98 of the pump current times the phase error, against 0.56 to 0.71 in the sign-off run before the fix.

The static phase error with the 24u output PMOS over the same 20 mismatch samples (`signoff sim signoff/pll.toml pfd_cp --corner C --samples 20`, schematic) is 4.4 to 24.9 ps at slow and 1.7 to 22.8 ps at tt, against 4.5 to 30.2 ps and 3.5 to 21.2 ps before. The worst case of each sample moved by -5.8 to +3.0 ps at slow and by -2.2 to +2.3 ps at tt. One sample took about 150 s of one core at slow. At fast the case of code 20 and vtune 0.32 V moved by +8.7, +13.0, +8.3 and +8.8 ps in samples 1 to 4 (`signoff sim signoff/pll.toml pfd_cp --corner fast --samples 4`, schematic), and sample 4 gave 33.2 ps against 24.4 ps before, over the 30 ps row. We have not yet found which part moves. The first suspect is the buffer's systematic offset at low vtune, which the larger output current may shift, and the first stage may have to be balanced again for it.

At fast and vtune 0.32 V only the buffer's PMOS input pair conducts, and its common source bt2 sits about 0.82 V high. With the output PMOS at 24u/0.26u and the sink of code 20 (about 80 uA), bo1 rose from 0.737 to 0.765 V, the pair's device on the bo1 side was left with about 60 mV across it, and the first stage lost most of its gain. The dump node's systematic offset at that point went from 10.4 to 21.3 mV (operating point with the detector idle, fast, no mismatch, code 20). At code 28 the sink is larger, bo1 sits lower, and the offset moved only from 10.2 to 11.4 mV, which is why code 20 alone moved. A PMOS of 12u/0.26u keeps bo1 near 0.71 V and the offset at 4.7 mV, but bo1 then falls to 0.58 V at slow, below the loads' gate bb1, and the offset at 0.32 V turns from -1.4 to -4.7 mV. The static phase error follows these offsets by about 1.3 ps a millivolt at fast and about 2.4 ps a millivolt at slow. Widening the loads to 6u/16u lowers bb1 by about 0.25 V, so the slow offset stays near zero with the smaller PMOS. The charge at slow, code 20, vtune 0.85 V, 800 ps early and late is then 0.72 to 0.92 of the forced charge in cycles 1 to 19, mean 0.82, against 0.74 to 0.95, mean 0.84, with the 24u PMOS (`benches/pump_charge.sp`).

| Dump minus vtune (mV), code 20 / 28, no mismatch | fast, 0.32 V | fast, 0.72 V | slow, 0.32 V | slow, 0.72 V |
|---|---|---|---|---|
| before the fix (PMOS 1.5u, one-unit sink) | 10.4 / 10.2 | 0.1 / 0.0 | -3.3 / -3.3 | -0.5 / -0.6 |
| PMOS 24u/0.26u | 21.3 / 11.4 | 0.7 / 0.2 | -1.4 / -3.3 | 1.1 / -0.1 |
| PMOS 18u/0.26u | 12.3 / 5.7 | 0.3 / -0.3 | -3.1 / -4.4 | 0.1 / -1.2 |
| PMOS 12u/0.26u | 4.7 / 2.4 | -0.5 / -1.2 | -4.7 / -5.8 | -1.6 / -3.2 |
| PMOS 12u/0.26u, loads 6u/16u (in the pump) | 7.7 / 5.4 | 0.3 / -0.4 | 1.1 / 0.0 | -0.9 / -2.5 |

The operating points come from the static phase error deck (`benches/pfd_cp.sp`) with the detector held in reset and vtune held by a 1 ohm source, on the kit's corner models without mismatch.

## Attempts
Every row is slow, code 20, vtune 0.85 V, the feedback 800 ps late for 20 cycles (`benches/pump_charge.sp`), the charge over the pump current times the width difference in cycles 1 to 19. This hold alone includes the charge at zero width difference.

| # | Change | Charge ratio | Dump node at mid-cycle |
|---|---|---|---|
| 1 | the fix above, 0.6 pF Miller capacitor | 0.73 to 0.98, mean 0.86 | -37 to +1 mV |
| 2 | 1 with a 10 pF dump capacitor | 0.73 to 0.96, mean 0.84 | -30 to +1 mV |
| 3 | 1 with four units in each first-stage tail | 0.85 to 1.10, mean 1.02 | -24 to +15 mV |
| 4 | 2 and 3 together | 0.84 to 1.12, mean 1.01 | -17 to +19 mV |
| 5 | 1 with a 0.3 pF Miller capacitor | 0.74 to 1.00, mean 0.90 | -37 to +1 mV |
| 6 | 5 with a 2 pF dump capacitor | 0.76 to 1.01, mean 0.92 | -44 to +1 mV |
| 7 | 1 with a 0.15 pF Miller capacitor | 0.74 to 1.01, mean 0.92 | -37 to +5 mV, rings |

A larger dump capacitor (row 2) did not help, so at this corner and vtune the dump node is not the limit. Rows 3 and 4 recover fastest but start with the dump node 15 mV above vtune before any pulse, which the static phase error cannot afford. Rows 5 to 7 recover in about eight cycles instead of fifteen, and row 7 rings. We kept row 1, because its first stage is unchanged, and then changed its output PMOS and loads for the fast corner as above. The smaller Miller capacitor of row 5 is the next step once it has been run at fast.
