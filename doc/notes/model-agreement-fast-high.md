# Model against the ten-cycle run, high mode at fast

## Seen
The model deviated by 76.1 % from the ten-cycle run of the high mode at fast in the clean-clone run of
eba8418, against 20 % allowed, while the same run's transistors corrected 121 ps of the step against
122 ps from the loop equations. A ten-cycle run of that mode and corner alone, on a fresh fit, gave the
same picture (`sim.loop.ten_cycle_run` with the step counted from zero static error, schematic):

| | Transistors | Model |
|---|---|---|
| Phase error, first cycle (ps) | 302.2 | 302.0 |
| Phase error, cycle 4 (ps) | 313.3 | 308.0 |
| Phase error, cycle 12 (ps) | 276.3 | 258.8 |
| Free-running oscillator against the fit (%) | -0.207 | matched |

The deviation was 67.7 %. The loop equations predicted a correction of 119.6 ps, and the transistors
gave 120.8 ps.

## Cause
The free-running oscillator sits 0.207 % under the fit's lock point. Its feedback edge therefore comes
8.6 ps later in every reference cycle, and over ten cycles that drift nearly cancels the loop's
correction of about 120 ps. The phase error moved by only 26 ps net. The deviation compares the model's
error with the transistors' in every cycle and divides the worst difference by that net change. The
model's 17.5 ps miss at the last cycle is about 15 % of the loop's correction but 68 % of the net change.

The offset itself is the oscillator's bias still settling. The oscillator bench (`benches/osc.sp`, fast,
high mode, band 16, vtune 0.635 V, schematic) read over six cycles from each time gives:

| From | 5 ns | 10 ns | 15 ns | 20 ns | 30 ns | 40 ns | 45 ns |
|---|---|---|---|---|---|---|---|
| Frequency (GHz) | 7.68083 | 7.67411 | 7.67106 | 7.66822 | 7.66558 | 7.66430 | 7.66391 |

The fit reads the oscillator at 6 ns, and the ten-cycle run closes its loop at 50 ns, 0.21 % lower. At
slow the same drift goes the other way, +0.13 % from 5 to 50 ns (see the note on the oscillator's bias
settling drift).

## Fix
The fit now reads one band of each mode once more after 40 ns, at the middle of the bands it chose and
vtune 0.6 V, and scales every band of the mode by the ratio of that settled frequency to the same run
read at 6 ns (`SETTLED_TIME` in `sim/fit.py`). That adds two runs of 41 ns to the fit's 78 short ones
at each corner. At fast the ratio came out at 0.99807 in the high mode and 1.00078 in the low mode, and
at slow 1.00115 and 1.00087, which are the ten-cycle runs' fit offsets of the clean-clone run of
2c00242 (-0.207, 0.084, 0.107 and 0.087 %) within 0.02 %.

The ten-cycle run of the high mode at fast on the new fit (`sim.loop.ten_cycle_run`, schematic, the step
counted from zero static error) then sat 0.012 % under the fit. It corrected 112.8 ps against 120.1 ps
from the loop equations, and the model deviated from it by 9.4 %.

A bias network that settles within a few nanoseconds is still the better cure, because the ten-cycle
run must wait 50 ns for the drift before it closes the loop. Lower bias resistors alone (ladder and
PMOS gate divider at a tenth and a quarter of their values, varactor and PMOS gate resistors at a
quarter) settled the bias nodes by 15 ns in `osc.sp` at fast, but the frequency still fell 0.13 % from
5 to 45 ns while the core's mirror gate, which carries about 80 times the diode's gate area, crept for
tens of nanoseconds. The lower varactor gate resistors also moved the high mode up by 0.9 %.
