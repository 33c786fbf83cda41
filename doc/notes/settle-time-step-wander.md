# Settling run: phase error wanders with the time step

## Seen
In the settling run (`benches/settle.sp`, behavioural oscillator and dividers, every other block in
transistors, schematic) the phase error kept wandering after lock although nothing in the run is
noisy. At a maximum step of 80 ps it wandered by 6 to 8 ps rms over the last 20 % of a 3 us run at
the slow corner and 2 to 4 ps at tt and fast, with a slow component near 0.67 MHz, while
consecutive cycles differed by only 1.5 ps rms. The lock verdict, which asks the block means of the
last 20 % to agree within 5 ps, then passed or failed by chance: one clean-clone CI run failed the
high mode at slow on a 7.5 ps drift.

## Cause
The charge that the pump delivers in each cycle is integrated with an error that depends on where
the time points fall, and the loop filters this error of a fraction of a femtocoulomb a cycle into
a wander near its own natural frequency. The error falls roughly with the square of the maximum step.

## Attempts
All at the slow corner, high mode, 2.2 us, from one band step off and 100 ps, on the first loop's
varactor (rms of the phase error about its mean over the last 20 %, drift of the block means):

| Method and maximum step | rms (ps) | drift (ps) |
|---|---|---|
| trap, 80 ps (first loop, 3 us) | 6 to 8 | 7.5 |
| gear, 80 ps | 5.9 | 11.4 |
| gear, 40 ps | 4.1 | 9.6 |
| trap, 25 ps | 2.0 | 5.1 |

Gear damps the wander less than trap at the same step and took as long, so we kept trap.

## Fix
The settling run now takes a maximum step of 25 ps. It ran 3 us at first, and runs 2.0 us since the
pump delivers its full charge at large phase errors (see the note on the pump charge at large
errors). The rms over the last 20 % is printed beside the lock figures (`lo_settle_rms_ps`, `hi_settle_rms_ps`) and held at 3 ps by a row
of the project's configuration. With the pump as it was, a run at 25 ps and 2.2 us showed why the
run then needed its 3 us: the phase error swung to -1.85 ns while the loop pulled in a band step of frequency, and it was
still creeping from 5.8 ps at 1.75 us to -1.0 ps at 2.15 us, so the block means of the last 20 %
drifted by 5.1 ps. The loop equations' settling time of about 1.3 us holds only for a small step.

With that pump the same run (2.2 us at 25 ps, slow, high mode, with `pll_ctrl` inside it, schematic)
peaked at 491 ps instead of 1.85 ns, `locked` rose at 1.09 us, and the last 20 % gave 0.68 ps rms and a
drift of the block means of 1.72 ps (`sim.loop.settle`). At tt in the high mode it peaked at 649 ps,
locked at 1.46 us, and gave 0.46 ps rms and 0.84 ps of drift.

In the clean-clone sign-off run of the 2.2 us runs, the first 2.0 us of each run (the same waveforms
read to 2.0 us with `sim.loop.settle_table` and `sim.lock.settled`) gave drifts of 0.0 to 2.8 ps and
rms of 0.0 to 1.4 ps at every corner in both modes, and the first 1.8 us up to 4.1 ps of drift at slow.
The run therefore ended at 2.0 us for a while, to save a tenth of its CPU time. It ends at 2.2 us again since the high mode at fast failed at 2.0 us in a later clean-clone run (see the note on the settling run of the high mode at fast).


Two more attempts tried to buy back CPU time from the step, at 2.0 us from one band step off and
100 ps, in the high mode, with `pll_ctrl` inside the run (`sim.loop.settle`, schematic). One doubled the
maximum step. The other made it a whole fraction of the reference period, 49.6 ps or 84 steps a cycle,
so that the points might fall at the same places in every cycle and the integration error might repeat
instead of wander. The 25 ps rows are those of the clean-clone run.

| Corner, maximum step | rms (ps) | drift (ps) | static error (ps) | CPU (min) |
|---|---|---|---|---|
| tt, 25 ps | 0.38 | 0.41 | -5.9 | about 48 |
| tt, 50 ps | 0.66 | 0.56 | -9.3 | about 40 |
| tt, 49.6 ps | 2.12 | 0.96 | -3.5 | about 40 |
| slow, 25 ps | 1.05 | 2.70 | -0.5 | about 48 |
| slow, 50 ps | 2.43 | 1.95 | 5.0 | about 35 |
| slow, 49.6 ps | 2.52 | 4.30 | -14.7 | about 35 |

The larger step saves only a fifth of the run, because the solver takes more iterations a point, and
at slow it brings the rms within 0.6 ps of its 3 ps row, so the step stays at 25 ps. The synchronous
step did not help. Its rms and drift were the worst of all. The static error at the end moves by up to
15 ps with the step, so the settling run's static error is no figure of the pump's. That one comes
from the detector and pump deck.

A run at half the step shows that 25 ps has converged on the wander. At slow in the high mode, 2.2 us
from one band step off and 100 ps, on the fit of the clean-clone run of 5612ba9 (`sim.loop.settle`,
schematic), the last 20 % gave:

| Maximum step | rms (ps) | drift (ps) | static error (ps) | `locked` rose (us) | CPU (min) |
|---|---|---|---|---|---|
| 25 ps, clean-clone run of 5612ba9 | 0.92 | 2.33 | 3.1 |  1.351 | about 50 |
| 12.5 ps, alone | 0.84 | 2.15 | 5.8 | 1.351 | 65, at the lowest priority |

Halving the step moved the rms by 0.08 ps and the drift by 0.2 ps, so the wander left at 25 ps is the
loop's own and not the integration's. The static error moved by 2.7 ps.
