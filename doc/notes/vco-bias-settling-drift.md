# Oscillator frequency drifts for tens of nanoseconds after start

## Seen
With the ten-cycle run's tank started by the oscillator bench's own kick (see the note on the ten-cycle
kick), the high mode at slow passed its lock verdict, but the model deviated from it by 23.7 % against
the 20 % row. The transistors corrected 128.7 ps of the step in ten cycles where the model and the loop
equations corrected about 98 and 90 ps. The oscillator bench (`benches/osc.sp`, slow, high mode, band 12,
vtune 0.6 V, schematic, run to 60 ns) showed the frequency still rising long after the 6 ns at which the
fit reads it:

| From | 5 ns | 10 ns | 15 ns | 20 ns | 30 ns | 40 ns | 50 ns |
|---|---|---|---|---|---|---|---|
| Frequency (GHz) | 7.69574 | 7.69699 | 7.69882 | 7.70042 | 7.70303 | 7.70469 | 7.70582 |
| Varactor gate 1, mean (V) | 1.1137 | 1.1221 | 1.1273 | 1.1287 | 1.1322 | 1.1348 | 1.1369 |
| PMOS gate bias vbp, mean (V) | 0.1850 | 0.1886 | 0.1922 | 0.1951 | 0.1994 | 0.2021 | 0.2038 |

vtune stayed within 0.5 mV of its source.

## Cause
Once the tank swings, the varactor gates and the PMOS gates, all AC-coupled, sit about 20 to 30 mV
below their rest levels, and they return through their bias resistors and the bias ladders' decoupling
capacitors over some tens of nanoseconds. The frequency follows them, by 0.13 % from 5 to 50 ns here. The
ten-cycle run closed its loop at 25 ns, so the oscillator kept speeding up under the step, and the
open-loop drift that the verdict and the model take off was too small.

## Fix
The ten-cycle run now closes the loop at 50 ns (`TEN_CYCLE_OPEN` in `sim/loop.py`). The same run at slow
in the high mode then corrected 84.2 ps against 90.2 ps from the loop equations, the model deviated by
4.0 %, and the run took 23.3 CPU minutes instead of 19.6. The fit still reads the oscillator at 6 ns, so
its lock point sits about 0.1 % under the settled oscillator at slow in the high mode, which the fit's
offset now shows (0.107 % in that run). Reading the fit later costs about three times its runs; a bias
network that settles in a few nanoseconds is the better cure and is left to the next change of the core.

At fast the drift goes the other way. The oscillator bench in the high mode (band 16, vtune 0.635 V,
schematic) read 7.68083 GHz from 5 ns and 7.66391 GHz from 45 ns, 0.22 % lower, which is the -0.207 %
fit offset of the high mode at fast (see the note on the model against the ten-cycle run there).

The fit now scales each mode's bands by the ratio of a settled reading after 40 ns to the reading at
6 ns, from one extra run a mode (see the note on the model against the ten-cycle run, high mode at fast).
