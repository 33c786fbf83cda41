# Ten-cycle run credited the receiver's and the oscillator's drift to the loop

## Seen
The ten-cycle run of the high mode at slow (`benches/tencycle.sp`, schematic, band 12 and pump code 23
as `pll_ctrl` stored them around the model at slow, step counted from zero static error) corrected 104.0
ps of the 300 ps step over twelve compared cycles against 97.9 ps from the loop equations. Its verdict
took the free-running drift from the feedback period near 40 ns and held it for the whole run.

We then ran the same oscillator with the detector never enabled, so that the pump stays off, to 110 ns,
with the reference started at mid-supply. Only the reference differs between the two runs before the
step, and their feedback edges agree within 6 fs up to 54 ns. Edge by edge against this free-running
run, the loop had moved its feedback edge by 69.1 ps, not 104.0 ps. The rest was drift:

| Over the twelve compared cycles | Ten-cycle run |
|---|---|
| Reference period at the detector, against 4.16667 ns (ps) | +2.7 falling to +1.7 |
| Growth of the reference receiver's delay (ps) | 23.7 |
| Free-running feedback period, against the period near 40 ns (ps) | -0.6 falling to -1.3 |
| Feedback lead gained by the free-running oscillator over the period near 40 ns (ps) | 11.2 |

## Cause
The reference source sat at 0 V through the operating point, so the receiver's input coupling (600 fF
and 100 kohm, 60 ns) started 0.6 V off the bias it runs at and was still settling during the compared
cycles. Every reference edge reached the detector later than the one before, and the verdict took that
as a feedback edge pulled in by the loop.

The oscillator's AC-coupled bias settles with a time constant near 23 ns at slow (see the note on the
oscillator's bias settling drift). The free-running run, read over 4 ns around each time:

| Around | 10 ns | 20 ns | 30 ns | 40 ns | 50 ns | 60 ns | 80 ns | 100 ns |
|---|---|---|---|---|---|---|---|---|
| Frequency (GHz) | 7.67123 | 7.67491 | 7.67766 | 7.67943 | 7.68053 | 7.68120 | 7.68188 | 7.68210 |

## Fix
The reference now sits at mid-supply through the operating point and falls 100 ps before its first edge,
as in the detector bench. The receiver's delay still moves by 0.25 to 0.45 ps a cycle in the compared
cycles at slow, because its self-biased input settles to a mean a little off its DC trip point, and
because the re-timed reference stays low for a few nanoseconds before its new first edge, which then
comes about 13 ps early. The verdict therefore takes the reference edges as measured. The free-running
error of each cycle is the free-running feedback edge less the measured reference edge, so the
correction is how far the loop moved the feedback edge from where it would have run free.

The free-running feedback edges come from a settling curve, t_n = t0 + n T + A exp(-t_n / tau), fitted
to the oscillator's zero crossings from 20 ns to the detector enable (`settling_fit` and
`settling_edges` in `sim/lock.py`, `free_running` in `sim/loop.py`). Each compared feedback edge is
taken as 32 oscillator edges (20 in the low mode) after the one before. We fit the oscillator's edges
rather than the feedback's, because there are only four feedback edges between 20 and 38 ns for four
unknowns.

We chose the fit over a start-up bypass of the core's bias. A bypass needs a release port that
`pll_ctrl` drives, carried through every level and bench, and its release would itself disturb the same
slow nodes. Lower bias resistors alone also left the core's mirror gate creeping for tens of nanoseconds
(see the note on the model against the ten-cycle run, high mode at fast).

How early the loop can close we read from the free-running run. A fit over the open-loop part predicted
the feedback's advance over the ten cycles after the step with these errors, which a control run's
correction would show:

| Fit from | Loop closed at 25 ns | 30 ns | 35 ns | 40 ns | 50 ns |
|---|---|---|---|---|---|
| 10 ns (ps) | -8.6 | -5.8 | -3.4 | -2.5 | -1.6 |
| 15 ns (ps) | -5.2 | -3.7 | -1.9 | -1.5 | -1.0 |
| 20 ns (ps) | | -2.8 | -1.3 | -1.1 | -0.8 |

Fits that start early do worst, because the frequency rises more slowly over the first 10 ns than the
settling curve allows. A constant period taken 14 ns before the close, as before, would have been 18.5
ps off with the loop closed at 35 ns. The run now closes its loop at 35 ns and fits from 20 ns
(`TEN_CYCLE_OPEN` and `TEN_CYCLE_FIT_FROM` in `sim/loop.py`), and it stops once ten reference cycles
after the step are whole (`TEN_CYCLE_AHEAD`), so it is 82 ns long instead of 105 ns. The loop equations
now predict the correction of the step as measured, which the early first reference edge makes 309 to
316 ps.

The control run is the same deck with the detector never enabled, run by `ten_cycle_control` in
`sim/loop.py` or `python3 -m sim.loop --control --mode hi` at the corner in `CORNER`. Its correction
must read within 5 ps of zero (`TEN_CYCLE_CONTROL`).

| Run | Corner, mode | Band, pump | Correction (ps) | Loop equations (ps) | Free-running drift (ps) | CPU minutes |
|---|---|---|---|---|---|---|
| Before, old verdict | slow, high | 12, 23 | 104.0 | 97.9 | +0.9 | 10.9 |
| Before, new verdict | slow, high | 12, 23 | 68.3 | 98.0 | -34.8 | |
| After | slow, high | 12, 23 | 52.7 | 77.6 | -8.5 | 9.4 |
| Control | slow, high | 12, 23 | -1.4 | | -8.6 | 9.1 |
| Before, old verdict | slow, low | 9, 26 | 98.2 | 93.8 | -2.1 | 9.9 |
| Before, new verdict | slow, low | 9, 26 | 66.4 | 93.5 | -33.9 | |
| After | slow, low | 9, 26 | 50.5 | 73.3 | -8.9 | 6.9 |
| Control | slow, low | 9, 26 | -1.8 | | -8.9 | 6.7 |
| Before, old verdict | fast, high | 16, 24 | 105.5 | 111.8 | +5.5 | 14.7 |
| Before, new verdict | fast, high | 16, 24 | 102.0 | 112.6 | +2.0 | |
| After | fast, high | 16, 24 | 77.1 | 89.1 | +6.0 | 9.4 |
| Control | fast, high | 16, 24 | -0.4 | | +6.0 | 9.6 |

Every run is schematic, with the step counted from zero static error, on the fit, filter and pump
figures and stored codes made at the same corner beforehand (`sim.fit.fit`, `sim.model.pump_figures_at`,
`sim.loop.stored_codes`). "Before" runs closed their loop at 50 ns and compared twelve cycles, "after"
runs close at 35 ns and compare ten. The drift is the free-running growth of the error over the compared
cycles. The CPU minutes are of one ngspice process on a machine that other runs shared at the same time.
Closing the loop much earlier needs the core's bias to settle within a few nanoseconds.

## Open
With the drift taken off, the transistors correct about two thirds of what the loop equations predict at
slow (52.7 against 77.6 ps in the high mode, 50.5 against 73.3 ps in the low mode) and 87 % at fast,
where the old verdict showed them on a par. Two parts show in the slow high-mode runs. The filter took
34.5 fC in the first compared cycle against 43.5 fC for 137.5 uA over the measured error, and 31.3
against 35.1 fC in the last. The oscillator's response to vtune, against the control run and with vtune
averaged over each feedback period, rose from 206 MHz/V in the first cycle to 315 MHz/V in the ninth,
against 344 MHz/V from the fit. Varactor gates that follow a vtune step through their coupling
capacitors and return through their bias resistors would do that.

The oscillator bench shows it. We stepped vtune by 20 mV through 50 ohm at 30 ns (`osc.sp` with the
tune source as a step, slow, high mode, band 12, from 0.525 V, maximum step 2.5 ps) and read the
feedback's lead over the same run without the step, edge by edge, so the core's bias settling drops
out. The frequency moved at 263 MHz/V over the first nanosecond after the step, 284 at 2 ns, 296 at
4 ns, 303 at 8 ns, 314 at 12 ns and 321 to 326 MHz/V from 30 to 65 ns. About a fifth of a fast vtune
step is lost at first and comes back with a time constant near 6 ns. At the loop's 3 MHz crossover
that costs about a degree of phase, but over the ten compared cycles it weakens the loop as seen.

The model, compared by `sim.model.deviation` with the model of the same corner, deviates from the new
records by 32.7 % (slow, high), 31.3 % (slow, low) and 18.6 % (fast, high), against the 20 % row. It
deviated from the old slow high-mode record by 10.8 %, because the drift that the old record carried
happened to make up for the weaker loop.

In the loop equations, with the filter and pump of the slow corner and code 23, a tuning path that
loses a fifth of a fast step and recovers it with 6 ns takes 3 % off the correction predicted over ten
cycles, and a pump charge of 0.85 of the current times the error takes 14 %. Together they do not
reach the third that the transistors fall short, and the rest is not found yet.

The model and the loop equations had neither effect: the tuning path's loss and its recovery, nor a
first cycle of pump charge below the pump current times the error. The rest of the shortfall was the
pump's charge over a train of pulses into the free filter, which the held filter of the pump bench hid.
All three are now measured by block benches and taken into the model (see the note on the model
against the ten-cycle run: the pump's pulse gain and the tune port).
