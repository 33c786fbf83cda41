# Settling run's reference started from 0 V

## Seen
In the clean-clone run of 0aebd8f the model deviated from the settling run of the high mode at slow by
25.0 %. The transistors corrected the run's 100 ps start error faster than the model in the first
cycles and undershot to -19 ps, and the buffered reference edges of that run moved by about 3 ps a cycle
against the source's edges in the first cycles.

## Cause
The settling run's reference source sat at 0 V through the operating point. The receiver's input
coupling (600 fF and 100 kohm, 60 ns) then started 0.6 V off the bias it runs at and settled through the
compared cycles, so the receiver's delay moved from cycle to cycle. The loop saw that as a moving phase
and corrected it on top of the start error. The ten-cycle run had the
same fault and was mended before (see the note on the ten-cycle control run); the settling run and the
whole-loop deck were not.

## Fix
`benches/settle.sp` and `benches/full.sp` hold the reference at mid-supply through the operating point and
let it fall 100 ps into the run, before its first edge, as the detector and ten-cycle benches do.

The loop bench at slow on this revision (`python3 -m sim.bench loop` with `CORNER=slow`, schematic, band
and pump code that `pll_ctrl` stored around the model: 9 and 26 low, 12 and 23 high) then gave:

| Settling run, slow | Low mode | High mode |
|---|---|---|
| Locked, `locked` held over the judged window | yes | yes |
| Static phase error (ps) | 1.58 | 1.56 |
| Drift of the block means (ps) | 0.51 | 0.43 |
| Wander, rms (ps) | 0.20 | 0.17 |
| Model's deviation, model without its second-order parts (%) | 9.9 | 9.2 |

The last row uses the model as it was before the pump's pulse gain and the tune port entered it (see the
note on the model against the ten-cycle run), so it shows the fix alone.
