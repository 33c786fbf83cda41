# Settling run: lock-voltage start, early end and the half-step check

The settling run (`benches/settle.sp`, behavioural oscillator and dividers, every other block in
transistors, `pll_ctrl` through d_cosim, schematic) now starts with vtune and vint at the fitted
lock voltage and the 100 ps phase error alone. It ends 0.44 us (`SETTLE_WINDOW`, 106 reference
cycles, as many as the last 20 % of the old 2.2 us run) after `locked` rose, and the verdict judges
those cycles. A run in which `locked` never rises ends at 2.2 us and fails.

## How the run ends
The deck stops on `locked` above vdd/2 (after the first 10 ns, where the bridge's output is not yet
a logic level), sets a second stop one window later and resumes. In ngspice 45 a resume after the
last time point starts the whole transient again, which a 60 ns test run showed as two transient
solutions in one log. The deck therefore resumes only where the window still fits before the stop
time. A lock that comes later ends the run at once, and its verdict fails because `locked` is low in
part of the judged window.

The judged window is the last 0.44 us of the run. `sim.lock.settled` takes the cycles that begin in
it (`since`), `settle_logic_locked` is 1 only where `locked` is high in the middle of every
reference cycle of the window, and `settle_wide_at_end` looks at `wide` over the window. Two figures
are new.

| Figure | Meaning |
|---|---|
| `settle_run_us` | time at which the run ended |
| `settle_points` | time points written by the run |

At the first stop ngspice prints `doAnalyses: Too many iterations without convergence` in every run,
also in a 35 ns test run. The run resumes from the stop and every later point is computed, so we
read it as the text of an earlier rejected step that ngspice recovered from.

In every run below `locked` rose at 1.093 us and the run ended at 1.533 us. The loop itself was
within 5 ps of its final error by 0.38 us (slow, high mode, 50 ps and `trtol=4`), so the length is
set by the lock detector's 128 clean logic cycles and not by the loop.

## Time step
Short runs of 300 ns (slow, high mode) show where the points go. Transient iterations and time
points are those of the 300 ns run, and the CPU minutes include the short placing run.

| Maximum step, trtol | Time points | Transient iterations | CPU (min) |
|---|---|---|---|
| 50 ps, 1 | 15723 | 78508 | 4.06 |
| 100 ps, 1 | 14931 | 77869 | 4.01 |
| 200 ps, 1 | 14756 | 77281 | 4.03 |
| 50 ps, 4 | 9445 | 48312 | 2.67 |
| 100 ps, 4 | 8306 | 48771 | 2.64 |
| 100 ps, 7 | 6162 | 37649 | 2.38 |

With `trtol=1`, which ngspice sets by itself for a deck with XSPICE devices, truncation holds the
step near 19 ps whatever the cap, more points than the fixed 25 ps at `trtol=7`. The CPU time
follows the Newton iterations rather than the points, because a longer step needs more iterations.

## Half-step check
A setting is accepted where a run at half the step gives the same rms and drift within 0.5 ps at
slow and at fast in the high mode. For a step set by truncation, half the step means half the cap
and a quarter of `trtol`, since the trapezoidal step goes with the square root of `trtol`. The full
runs, all from the lock voltage with the 100 ps error on the band and pump code that `pll_ctrl`
stored around the model at that corner (slow band 12, pump 23, fast band 16, pump 24), gave over the
judged window:

| Corner | Maximum step, trtol, grid | rms (ps) | Drift (ps) | Final error (ps) | Time points | Transient iterations | CPU (min) |
|---|---|---|---|---|---|---|---|
| slow | 25 ps, 7 (kept) | 0.08 | 0.18 | 2.19 | 67686 | 258629 | 16.5 |
| slow | 50 ps, 4 | 0.20 | 0.05 | 4.49 | 47251 | 240719 | 12.6 |
| slow | 25 ps, 1 (half of the row above) | 0.41 | 0.31 | 5.52 | 91492 | 405386 | 20.1 |
| slow | 100 ps, 8, grid of 100 ps | 1.72 | 0.54 | 11.35 | 47411 | 221181 | 11.4 |
| slow | 50 ps, 2, grid of 50 ps (half of the row above) | 0.34 | 0.78 | 6.32 | 89442 | 376918 | 19.3 |
| fast | 25 ps, 7 (kept) | 1.39 | 0.22 | -6.87 | 71660 | 285190 | 17.6 |
| fast | 50 ps, 4 | 1.98 | 0.77 | -5.40 | 59354 | 300232 | 14.9 |
| fast | 25 ps, 1 (half of the row above) | 0.65 | 0.18 | -1.10 | 112001 | 478732 | 24.4 |
| fast | 50 ps, 4, grid of 100 ps | 0.77 | 0.65 | -2.76 | 74606 | 319602 | 17.8 |
| fast | 100 ps, 8, grid of 100 ps | 0.87 | 0.74 | -6.72 | 54097 | 241364 | 11.9 |
| fast | 50 ps, 2, grid of 50 ps (half of the row above) | 0.62 | 0.45 | -0.30 | 99406 | 400644 | 20.1 |

Every run was made with `sim.loop.settle` beside other work on the same 8 cores, so the CPU minutes
include the placing run and move by up to a fifth with the load. The transient iterations do not.

A cap of 50 ps with `trtol=4` passed at slow (rms 0.21 ps and drift 0.26 ps apart) and failed at
fast (1.33 ps and 0.59 ps apart). At fast it was not cheaper either, because it took more iterations
than the fixed 25 ps step. Its rms there is scatter from one cycle to the next, and most of it is
the buffered reference edge, although the reference is an ideal pulse. That edge scattered by 1.40
ps rms about a clean 240 MHz grid over the judged window, against 0.22 ps at 25 ps and `trtol=1`. We
take this to mean that the steps fell at different places around it from cycle to cycle.

We then forced the points around the compared edges with a grid of breakpoints, a PWL source on a
resistor with a corner every 100 ps over the first nanosecond after each reference edge and repeated
every cycle. ngspice cuts the step at every corner and restarts it small (steps of 8, 16 and 32 ps
after a corner in a small test deck), so the steps around the edges and the first part of the pump
pulse should repeat from cycle to cycle. The grid brought the reference edge's scatter at fast to
0.50 ps (50 ps, `trtol=4`) and 0.58 ps (100 ps, `trtol=8`). With 100 ps and `trtol=8` the grid
passed at fast (0.25 ps and 0.29 ps apart) at 241364 iterations, and failed at slow on the rms (1.72
against 0.34 ps). At slow the edges come at 0.32 ns and the pump pulses end near 1.6 ns after the
reference source's edge, against 0.16 ns and 0.83 ns at fast, so part of them lies beyond the grid.
A pair of runs with a grid to 1.8 ns has not been made, and the grid is not in the deck.

## Result
No setting that we tried was cheaper than the fixed 25 ps step at `trtol=7` and passed the half-step
check at both corners, so the run kept that step. It has since moved to 25 ps with `trtol=1` at
every corner, where a final error within 1 ps of the half run is also asked (see the note Settling
run: the time step of each corner from half-step pairs). The finer run
that we compared it with (25 ps, `trtol=1`, about 11 ps steps at the edges) gave the same drift
within 0.13 ps at slow and 0.04 ps at fast, and the same rms within 0.33 ps at slow but not at fast,
where the rms differed by 0.74 ps. That difference matches the reference edge's scatter above (1.41
ps rms at 25 ps and `trtol=7`), and the wander row of 3 ps still holds with 1.39 ps. The static
error moved by up to 6.4 ps between a setting and its half, as it did before, so the settling run's
final error is no figure of the pump's.

With the new start and end, the run at 25 ps and `trtol=7` took 67686 to 71660 time points and 14.6 to
17.6 minutes of one core here in both modes. The old 2.2 us run took 103,789 points and 30 minutes
(mobius-duplex architecture, Verification). That is still above the budget of 15 minutes. The grid
with a 100 ps cap and `trtol=8` took 11.4 to 11.9 minutes. A grid that also covers the pump pulses
at slow adds points, and whether it passes the check there is open.

In the low mode at the kept step the runs locked with 0.07 ps rms, 0.16 ps of drift and 2.25 ps of
final error at slow, and 0.81 ps, 0.44 ps and -5.39 ps at fast (67699 and 71626 time points, 258513
and 284634 transient iterations, 14.6 and 16.0 minutes). At 50 ps and `trtol=4` they gave 0.12 ps
rms and 0.10 ps of drift at slow and 1.84 ps and 0.30 ps at fast (47947 and 59259 time points, 12.9
and 17.6 minutes). No low-mode run was made at half the step.
