# Oscillator start-up judged on a flat envelope

## Seen
The start-up runs of `benches/startup.sp` stopped at 7 ns and read the frequency and the swing from
4 to 7 ns. At slow the high mode at code 31 gave 0.272 V with the kick on the primary and 0.241 V with
the kick on the secondary, against the 0.2 V that `sim.osc` takes as started. The second run's
envelope was still growing through that window, by 109 % from 3 to 5 ns to 5 to 7 ns, so a start-up
slightly slower than this one would have failed the start-up row of the high mode with nothing wrong
in the design.

## Cause
The start-up kick is small (it aims at 0.1 V), and at code 31 in the high mode the bank's closed
switches take much of the tank's Q, so the loop gain at start-up is lowest there. Kicked on the
secondary, the slow corner's run needs about 8 ns to reach nine tenths of its final swing. After the
growth, every run's swing creeps up by another 4 to 6 % between 7 and 40 ns while the core's
AC-coupled bias and its tail mirror settle. That creep is under 1 % per 2 ns from about 9 ns on and
does not change the verdict.

We measured the envelope, the differential swing on the primary in each cycle between rising zero
crossings, in the eight runs at codes 0 and 31 with the kick on either coil, carried on to 40 ns. An
envelope counts as flat from the stop time at which its largest swing over the last 2 ns is within
5 % of its largest swing over the 2 ns before. The first stop at which that can be judged is 4 ns.

| Corner | Mode | Code | Flat within 5 % from (ns) | Within 1 % from (ns) | Swing at 40 ns (V) |
|---|---|---|---|---|---|
| tt | low | 0 | 4.0 | 6.0 | 0.800 |
| tt | low | 31 | 4.1 | 7.2 | 0.729 |
| tt | high | 0 | 4.0 | 5.6 | 0.939 |
| tt | high | 31 | 4.1 | 8.6 | 0.719 |
| slow | low | 0 | 4.0 | 6.6 | 0.735 |
| slow | low | 31 | 4.9 | 7.6 | 0.600 |
| slow | high | 0 | 4.0 | 6.6 | 0.732 |
| slow | high | 31 | 9.8 | 11.6 | 0.284 |
| fast | low | 0 | 4.0 | 5.4 | 0.809 |
| fast | low | 31 | 4.0 | 6.2 | 0.775 |
| fast | high | 0 | 4.0 | 6.3 | 1.013 |
| fast | high | 31 | 4.0 | 8.5 | 0.877 |

Each row gives the slower of the two kicks. At slow in the high mode at code 31 the primary's kick
is flat from 6.1 ns and the secondary's from 9.8 ns.

## Fix
Each mode's runs now stop 4 ns after the slowest flat time of that mode, rounded up to a whole
nanosecond, so the judged window and the window before it both lie on a settled swing. The low mode
stops at 9 ns and the high mode at 14 ns. The frequency (over six periods) and the swing are read
over the last 2 ns. The bench also prints the swing over the 2 ns before (`amp_before`), and
`sim.osc.startup_ok` fails a run whose swing moved by more than 5 % between the two windows, up or
down. The 0.2 V minimum is unchanged. The slowest run now goes flat 4.2 ns before the high mode's
stop, so its start-up could take 40 % longer before the row fails, and it would then fail on the
growth, not pass on a swing still growing. Read at its old stop of 7 ns, the same check fails that
run.

The figures below come from `sim.osc.measure` on the eight `startup_job` runs at each corner with
`CORNER` set, on the work tree after 61641dc, with the schematic core and the bank's extraction
(`build/bank/bank.spice`) in place of its schematic, as `signoff/pll.toml` simulates it. Growth is
the swing over the last 2 ns over the swing in the 2 ns before, less one.

| Corner | Mode | Frequency, code 31 / code 0 (GHz) | Smallest swing (V) | Largest growth (%) | Start-up |
|---|---|---|---|---|---|
| tt | low | 4.160 / 4.983 | 0.703 | +0.72 | yes |
| tt | high | 6.839 / 8.491 | 0.693 | +0.63 | yes |
| slow | low | 4.090 / 5.003 | 0.572 | +0.83 | yes |
| slow | high | 6.627 / 8.468 | 0.275 | +0.53 | yes |
| fast | low | 4.226 / 4.952 | 0.755 | +0.60 | yes |
| fast | high | 6.987 / 8.436 | 0.852 | +0.60 | yes |

The same runs at the four crossings of `sim/crossings.toml` on the same netlist all landed in the
wanted mode with growth of 0.8 % or less, and their smallest swing was 0.49 V (high mode, code 31,
`slow_low_rc`).

With the mode switch's gate tied to the inverted mode line (`tests/faults/mode_gate_inverted.patch`),
`CORNER=tt python3 -m sim.osc --startup` on a copy of the work tree with its schematic bank still
failed with "start-up in the wrong mode or without swing", because both high-mode runs started at
5.08 GHz. Without the patch the same command passed, with growth of 0.6 % or less.

## CPU time
Every run keeps its 2 ps step, so the cost grows with the stop time. The times are ngspice's CPU
seconds for the eight runs of a corner, two runs at a time.

| Corner | Before, 7 ns (s) | After, 9 and 14 ns (s) |
|---|---|---|
| tt | 88 | 138 |
| slow | 80 | 120 |
| fast | 112 | 159 |

A low-mode run now costs 11 to 17 s and a high-mode run 16 to 26 s, against 9 to 13 s and 9 to 19 s
before. That adds about 2.3 CPU minutes to the `blocks` bench over its three corners. The crossings
run the same eight jobs at each of their four corners, where they now took 119 to 164 s a corner. The
fault's command took 56 CPU seconds at tt.
