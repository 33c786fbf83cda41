# Ten-cycle step measured from zero phase error

## Seen
The first ten-cycle run (`benches/tencycle.sp`, low mode, tt) placed the reference 50 ps ahead of
the feedback edge, counting from zero phase error. Every one of the nine reference cycles put net
charge of the wrong sign into the filter (-5.8 fC in the first cycle, -46 fC in all), and the
phase error grew from 49.8 to 55.4 ps. The settling run of the same detector and pump at the time
ended at a static phase error of +58 ps.

## Cause
The locked loop does not sit at zero phase error. Up and down pulses overlap for the whole reset
delay (about 0.6 ns in this detector), and any up and down mismatch or charge injection over that
overlap must be paid back by a standing phase error. A 50 ps step from zero was therefore a step
of about -8 ps from lock, and the pump answered that correctly.

## Fix
The ten-cycle run now starts from the static phase error that the settling run of the same mode
and corner ends with, plus 50 ps, and judges the pump charge against the step from that point
(`lock_error` in `model.lock.step_verdict`). The two runs of a mode therefore run in sequence.
With the same waveforms the verdict turns to the right sign in all nine cycles. The static phase
error itself is the pump's figure and is judged by the `pfd_cp` bench.
