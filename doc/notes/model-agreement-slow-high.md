# Model agreement of the high mode at slow

## Seen
In the clean-clone runs of 590bdb1 and d076afa the high mode's settling run at slow deviated from
the model by 21.2 % against the 20 % row, while the same run at tt read 12.7 % and at fast 7.8 %.
The model (`sim.model.deviation` on that run's parameter file and record) follows the transistors
for the first eight cycles and then falls behind: at cycle 36 the transistors' phase error is 0.1 ps
and the model's 23.6 ps. The transistors undershoot to -11 ps by cycle 50 and creep back to their
static error of +5.5 ps over about 300 cycles, which the model does not do.

The charge into the filter per reference cycle, read from the settling run's vint and vtune with
the filter's C1 and C2, is 0.79 to 0.83 of the pump current times the phase error in the first
cycles and 1.05 to 1.19 of it from cycle 12 to 30. The model takes one pump gain, 0.879 at slow, the
mean over the first ten cycles of a train of 300 ps pulses at code 28.

## Cause
The pump's dump node lags vtune while vtune moves. The runs of `python3 -m sim.pump 23 0.59 HOLD --free`
(`sim.pump.charge_hold`, read per cycle) at slow, the stored code and lock point, schematic, on the
work tree after 651770e, hold the feedback late and early for 20 cycles with the filter let go. The
charge ratio climbs over the cycles:

| Hold (ps) | Ratio, cycles 1 to 5 | Ratio, cycles 16 to 20 |
|---|---|---|
| 100 | 0.76 to 0.83 | 1.08 to 1.13 |
| 300 | 0.81 to 0.84 | 1.03 to 1.06 |

In the 300 ps runs the dump node, sampled before each reference edge, moves from 1 mV under vtune to
24 mV under it by cycle 3 and to 6 mV over it by cycle 20 (late holds), and to 31 mV over and then
16 mV under (early holds). The source nodes `sp` and `sn` carry about 1 pF between them and move
from the dump voltage to vtune at every pulse, so each millivolt of that difference puts about 1 fC
into the filter, as much as 7 ps of phase error at 138 uA. The dump buffer crosses unity at 8 MHz at
slow, so it follows vtune's ramp with a lag of tens of nanoseconds. On copies of the netlist at slow
with 300 ps holds, XMBR at 2 kohm, XMBC at 0.3 pF or XCD at 2 pF each still let the difference swing
by 20 to 40 mV, and the ratio climbed the same way.

## Where it stands
The pump gain that the model takes is right for the first cycles of a step and low for the later
ones, and the later cycles set the deviation at slow. A pump whose dump node follows vtune within a
few millivolts while the loop moves is the fix. The row stays in `signoff/pending`.
