# Settling run: the time step of each corner from half-step pairs, and the tone on vtune

The settling run (`benches/settle.sp`, behavioural oscillator and dividers, every other block in
transistors, `pll_ctrl` through d_cosim) now takes its maximum step and `trtol` from a table by
corner in `sim.loop` (`SETTLE_STEPS`). Every corner holds 25 ps with `trtol=1`. It also reads the
largest tone on vtune over the judged window and gives it as an estimated spur of the oscillator.

## Seen
With 25 ps and `trtol=7` the high mode at fast missed the wander and drift rows in the clean-clone
run of 1f32193 (3.24 ps rms, 6.72 ps of drift). In the pairs below, 25 ps with `trtol=7` locked at
every corner, but a run at half of it gave a final error 10.2 ps apart at fast, 3.2 ps at slow and
3.1 ps at tt. At fast the rms was 1.36 ps apart as well.

In the run at fast with 25 ps and `trtol=7` the phase error settled smoothly for about 110 cycles
and then sat near -12 ps with jumps of up to 5 ps from one cycle to the next. vtune's cycle means
wandered by 0.40 mV rms over the judged window, spread from 5 to 30 MHz, and the largest bin read
0.41 mV at 11.0 MHz, -45.3 dBc. Both finer runs at fast settled smoothly to -1.7 and -1.9 ps with no
tone above 0.02 mV. We take the wander at `trtol=7` to be the solver's, from pump pulses resolved
differently from cycle to cycle, and not the loop's.

## Fix
A corner's setting is accepted where a run at half of it gives the same rms and drift within 0.5 ps
and the same final error within 1 ps, in the high mode. Half a setting is half the maximum step and
a quarter of `trtol`, or 1 where that is below 1. The deck passes `trtol` above 1 as a whole number
only (`xtrtol`), so a quarter of 7 is taken as 1, which is the finer side. Where 25 ps with
`trtol=7` failed, 25 ps with `trtol=1` was run against the same half run (12.5 ps, `trtol=1`), and
it passed at every corner.

| Corner | Kept setting | rms apart (ps) | Drift apart (ps) | Final error apart (ps) |
|---|---|---|---|---|
| tt | 25 ps, `trtol=1` | 0.05 | 0.36 | 0.27 |
| slow | 25 ps, `trtol=1` | 0.09 | 0.36 | 0.86 |
| fast | 25 ps, `trtol=1` | 0.10 | 0.10 | 0.19 |

A crossing of `sim/crossings.toml` has no pair of its own and takes the finer of the signoff
corners' settings (`sim.loop.settle_step`), which today is the same 25 ps with `trtol=1`. The lock
runs of `sim.loop.lock_runs`, and with them the `loop` bench of the sign-off, take the corner's
setting through `sim.loop.settle`. The noise budget makes no settling run.

## Runs
Each corner was calibrated once with `sim.loop.calibrated(folder, 2)`, and the settling runs were
made with `sim.loop.settle(folder, "hi", fitted, stored["hi"], max_step=..., trtol=...)`, side by
side, from a driver outside the repository with `CORNER` set. The netlist was the schematics with
the extracted bank, handed in as `SIGNOFF_NETLIST`. The fast and slow runs are of the work tree
after 61641dc with the bank extracted from that commit's layout. The tt runs are of the work tree
after e000b08, whose bank has the hold tongues of the closed units, with the pump of dcdf3a0 (its
dump buffer's zero resistor at 16 kohm) and the bias block of e000b08. No corner was run on dcdf3a0
as committed, whose bias reference amplifier also changed. `pll_ctrl` stored band 13 and pump 24 at
fast, band 10 and pump 23 at slow, and band 12 and pump 23 at tt. In every run `locked` rose at
1.097 us and the run ended at 1.537 us.

| Corner | Maximum step, trtol | rms (ps) | Drift (ps) | Final error (ps) | Tone (MHz) | Tone (mV) | Spur (dBc) | Time points | Transient iterations | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|
| fast | 25 ps, 7 | 1.45 | 0.97 | -12.14 | 10.97 | 0.414 | -45.3 | 71704 | 284799 | 14.7 |
| fast | 25 ps, 1 (kept) | 0.19 | 0.09 | -1.72 | 10.65 | 0.019 | -71.7 | 112457 | 478279 | 25.3 |
| fast | 12.5 ps, 1 (half) | 0.09 | 0.19 | -1.92 | 9.94 | 0.017 | -72.5 | 152920 | 548431 | 27.7 |
| slow | 25 ps, 7 | 0.27 | 0.69 | 2.72 | 18.40 | below 0.001 | -127.1 | 67954 | 259927 | 13.3 |
| slow | 25 ps, 1 (kept) | 0.44 | 0.50 | 5.08 | 16.42 | 0.009 | -80.6 | 91692 | 404887 | 19.8 |
| slow | 12.5 ps, 1 (half) | 0.34 | 0.86 | 5.95 | 35.87 | 0.006 | -91.7 | 134994 | 465773 | 23.3 |
| tt | 25 ps, 7 | 0.40 | 0.61 | -5.00 | 8.24 | 0.104 | -54.1 | 69662 | 266235 | 13.9 |
| tt | 25 ps, 1 (kept) | 0.20 | 0.20 | -1.68 | 8.08 | 0.012 | -73.0 | 104446 | 455211 | 24.9 |
| tt | 12.5 ps, 1 (half) | 0.25 | 0.56 | -1.95 | 12.71 | 0.008 | -80.7 | 142319 | 506345 | 27.3 |

Time points are those the run wrote, and transient iterations those ngspice counted in the run
itself. The CPU minutes are those of each run's own processes, including the placing run and the
logic's compilation, with up to four of these runs beside other work on the same 8 cores. The tone
columns were read afterwards from each run's `settle.dat` with `sim.loop.settle_tone` as it stands
in this work tree.

The oscillator's gain at the lock point was 287 MHz/V at fast, 330 MHz/V at slow and 313 MHz/V at
tt. The largest tone of any run at `trtol=1` was 0.019 mV, so the ringing of the pump's replica
loop, which 61641dc damped, does not show on vtune in these runs. At slow the phase error still rose
by about 0.01 ps a cycle through the judged window in all three runs, so the drift there is the
loop's own slow tail and not the step's.

The kept setting costs time. Its runs took 19.8 to 25.3 minutes of one core against 13.3 to 14.7 at
`trtol=7`, so the six settling runs of the `loop` bench should take about 50 CPU minutes more in CI.
The low mode was not run at half the step, nor at any corner with the new setting, and the `loop`
bench itself has not been run with the new rows.

## Tone on vtune
vtune is averaged over each reference cycle (`table["bounds"]` of `sim.lock.cycle_table`),
integrated on the run's own time grid, and the cycles that begin in the judged window (105 here) are
read. The mean and a straight line are taken off, the series is Hann windowed with its amplitude
corrected, and the peak is read between bins (`sim.lock.largest_tone`). A tone below about 3 bins
over the window length (6.8 MHz) is the settling's own trend, which the line leaves and the window's
main lobe spreads over the lowest bins, so bins from 3 up are read and the peak must stand above
both its neighbours. The estimated spur is narrowband FM, the oscillator's gain at the window's mean
vtune times the tone's amplitude over twice its frequency (`sim.lock.fm_sideband_dbc`). A cycle mean
takes sinc(f/fref) off the tone on vtune, 0.1 dB at 20 MHz and 0.3 dB at 36 MHz, and the figure is
not corrected for it.

| Figure | Meaning |
|---|---|
| `settle_tone_mhz` | frequency of the largest tone |
| `settle_tone_mv` | its amplitude on vtune's cycle means |
| `settle_tone_dbc` | its estimated spur on the oscillator |
| `settle_max_step_ps`, `settle_trtol` | the run's setting |

The project rows `settle_tone_low` and `settle_tone_high` hold the spur at -50 dBc or lower at every
corner. On the kept setting the high mode read -71.7 to -80.6 dBc in the runs above. At 25 ps with
`trtol=7` it read -45.3 dBc at fast, which is the solver's wander described above.

## The kept setting on the committed design
The clean-clone run of 590bdb1, with the dump buffer's and the bias reference amplifier's mends and the
bank's holds in place, made the high mode's settling run at 25 ps with `trtol=1` on the codes that
`pll_ctrl` stored there (band 12 and pump 23 at tt, 10 and 23 at slow, 13 and 24 at fast). Its figures
lie within 0.1 ps of the kept runs above on rms, drift and final error at every corner.

| Corner | rms (ps) | Drift (ps) | Final error (ps) | Spur (dBc) | Time points |
|---|---|---|---|---|---|
| tt | 0.19 | 0.23 | -1.67 | -70.9 | 104496 |
| slow | 0.46 | 0.59 | 5.15 | -87.2 | 91673 |
| fast | 0.21 | 0.19 | -1.76 | -71.1 | 112436 |

Runs at half of it on the same fit and codes were started beside that run at the lowest priority and
had not finished when this was written, so the pairs above remain those of the earlier pumps.
