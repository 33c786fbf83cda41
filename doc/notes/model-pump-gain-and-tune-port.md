# Model against the ten-cycle run: the pump's pulse gain and the tune port

## Seen
With the free-running drift taken off the ten-cycle run (see the note on the ten-cycle control run),
the transistors corrected about two thirds of what the loop equations predict at slow, and the model
deviated from them by 27 to 32 % against the 20 % row. The loop bench at slow on this revision
(`python3 -m sim.bench loop`, `CORNER=slow`, schematic) gave:

| Ten-cycle run, slow | Low mode | High mode |
|---|---|---|
| Band and pump code stored by `pll_ctrl` | 9, 26 | 12, 23 |
| Correction (ps) | 50.5 | 52.7 |
| Loop equations (ps) | 72.9 | 77.3 |

## Cause
Two parts of the transistors were in neither the model nor the equations.

The pump gives less charge per detector pulse than its forced current for as long, once vtune is free
to move. The pump bench (`benches/pump_charge.sp`, slow, code 23, 0.525 V, detector pulses of the ten-cycle
step's size, 300 ps late and then early, the charge over the forced current times the width difference)
shows it:

| Filter | First cycle | Mean of cycles 1 to 10 | Mean of cycles 1 to 20 | dump - vtune at cycle 10, late / early (mV) |
|---|---|---|---|---|
| Held at 0.525 V through 1 kohm | 0.886 | 0.943 | 0.969 | -6.6 / 4.4 |
| Free, as in the loop | 0.830 | 0.839 | 0.900 | -23.1 / 31.4 |

Over a one-sided pulse the idle source runs into the dump node (about 4 pF), and with a free filter
vtune moves away from the dump node as well. The dump buffer pulls the node back more slowly than a
reference cycle, so the difference grows over a train of pulses of one sign, and each switch
carries it into vtune as it turns on, against the pulse. The forced current that the pump tables and
the calibration's counts hold does not see it.

The tune port loads vtune and answers late. The varactors' channels sit on vtune, and their gates,
AC-coupled to the tank and biased through 42 kohm, follow a fast vtune step by part of it and return.
A step of the oscillator's tune voltage through 50 ohm (`benches/tune_step.sp`, high mode, band 16, 0.55
V, plus and minus 20 mV, edge by edge against each other so the core's bias settling drops out) fits
a gain of 292 MHz/V that loses 0.160 of a step at once and gets it back with 5.4 ns, and a load of 138
fF on vtune 5 ns after the step, 5 % of C2 (slow).

## Fix
The model takes both from block benches at its corner, as optional keys of its parameter file, each
ideal where it is absent (`model/pll_loop.sv`):

| Key | Meaning | Bench (`sim.model.block_benches`) |
|---|---|---|
| `pump_gain` | charge of a detector pulse over the forced current times its width; force lines keep the whole current | two runs of `pump_charge.sp`, free filter, code 28, 0.55 V, 300 ps late and early, mean of cycles 1 to 10 |
| `tune_c_f` | the oscillator's load on vtune, added to C2 | two runs of `tune_step.sp`, charge 5 ns after the step |
| `tune_lag`, `tune_lag_s` | the varactors see vtune less `tune_lag` of its lead over vtune through a first-order lag of `tune_lag_s` | the same two runs, phase fitted to K dv (t - lag tau (1 - exp(-t / tau))) |

The loop equations of the bandwidth and phase margin rows take the pump's gain and the tune port's load
too (`sim.model.loop_at`), so those rows now show the loop the chip has, not the one that the forced
current would give. The lag is left out of the equations; it returns within a few nanoseconds.

At this revision the benches gave, schematic, `sim.model.block_benches` run alone at each corner:

| Corner | `pump_gain` | `tune_c_f` (fF) | `tune_lag` | `tune_lag_s` (ns) |
|---|---|---|---|---|
| tt | 0.875 | 163 | 0.169 | 5.39 |
| slow | 0.840 | 138 | 0.160 | 5.36 |
| fast | 0.914 | 113 | 0.180 | 4.94 |

The six runs together (vtmon, detector, the two pump runs and the two tune steps) took 6.3 to 8.7 CPU
minutes a corner, about 4 of them for the new four.

The model's deviation from the slow loop bench's records above, on that run's parameter file with the
parts' slow values from the table added one at a time (`sim.model.deviation`):

| Model | Ten-cycle, low | Ten-cycle, high | Settling, low | Settling, high |
|---|---|---|---|---|
| Without the new parts (%) | 30.7 | 32.1 | 9.9 | 9.2 |
| Pump gain (%) | 13.7 | 14.7 | 6.4 | 8.2 |
| Tune port (%) | 24.5 | 25.7 | 8.9 | 8.0 |
| Both (%) | 8.8 | 9.9 | 6.4 | 8.1 |

In the clean-clone run of bc35ed8 (`.ci/run`, schematic) the model deviated from the transistors by
15.5 / 10.7 % (tt, low / high), 8.8 / 9.9 % (slow) and 11.5 / 7.6 % (fast), the worst of the settling
and ten-cycle runs of each mode, against the 20 % row. The bandwidth over the lock window fell from 2.73
to 3.23 MHz to 2.33 to 2.96 MHz with the pump's gain in the equations, inside the 2.25 to 3.75 MHz rows,
and the phase margin stayed at 60.2 degrees or more.

## Open
The pump's pulse gain is a weakness of the pump, not of the model. The calibration's gain target counts
the forced current, so the loop runs 9 to 16 % under the bandwidth that the target aims at. A dump
buffer that follows vtune within a cycle, or a dump node that the idle source cannot move, would give
the loop its planned gain back.
