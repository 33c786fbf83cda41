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
Not made yet. The cure is a bias network in the core that settles within a few nanoseconds of the
kick, so that the fit, the ten-cycle run and the settled oscillator agree. Reading the fit at 45 ns
instead would cost about six times its runs in every CI run. The row stays listed as pending.
