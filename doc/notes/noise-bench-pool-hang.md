# Noise bench: a hung process pool, and the converter's late start

## Seen
In the clean-clone run of 590bdb1 the `noise` bench stopped doing anything 25 minutes after it
started. For over an hour neither the bench nor its six pool workers used any CPU. The last files it
wrote were those of the target fit's fine bands. gdb's `py-bt` on the bench showed what each thread was
doing. The main thread was waiting in `sim.loop.calibrated` for the block benches. A helper thread was
waiting in `sim.model.block_benches` for `sim.spice.parallel`'s pool. The pool's workers sat idle,
reading their task pipe. The bench was stopped, and the row had no figure.

## Cause
`sim.loop.calibrated` runs the block benches in a thread while the main thread fits the oscillator, and
both start process pools. Python's pools forked their workers by default. A worker forked while
another thread holds a lock inherits that lock held, and this can hang a pool. It had not shown in
the earlier clean-clone runs.

## Fix
`sim.spice.parallel` now spawns its workers (d076afa), so no worker inherits a lock. The tests passed.
A run of the `noise` bench on d076afa made its pools, fit, calibration and runs to the end of the high
mode's budget (0.85 ps).

## Converter's slew
That run then stopped in the low mode: "a waveform has too few crossings for its slew". The budget
reads the slew of each divider stage's output at its crossings. The window ran from 2 ns to the first
kick at 5 ns. In the low mode at tt the converter's output toggles only from 4.3 ns, so the window held
two crossings. The slews are now read over the run after 5 ns, where every stage runs. On that run's
waveforms this gives 10.8, 7.7, 4.6 and 20.7 V/ns for divider A, divider B, the buffer and the
converter in the low mode, and 12.1, 10.3, 8.5 and 21.7 V/ns in the high mode. The kicks of 3 fC move
no slew.

## Output buffer's operating point in the low mode
A run of the bench on 3562d08 got through both modes' impulse sensitivity and every deck of the low
mode up to the output buffer's `.noise`. There ngspice warned of a singular matrix at an internal
node of the bias block's reference resistor, and then found the operating point by gmin stepping.
The runner takes any "singular" line as a failure. The output buffer's deck now lets that warning
through, as the stability bench does for the same resistors. The deck then ran alone on the same
run's low-mode waveforms and gave its noise over the whole grid. The whole bench has not been run
again since.
