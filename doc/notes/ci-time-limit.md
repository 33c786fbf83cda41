# CI past its time limit

## Seen
CI's runs of the circuits, benches and code that commit 99d6fb3 holds did not end within its 120
minutes, three times; the last was printing its last checks when it stopped. A clean-clone
`.ci/run` of the same here took 127 minutes on 8 cores and the machine counted about 972 CPU
minutes. CI's own run of 9c659e4 had passed in 5257 s, where the run of 94b81ad here took 127
minutes too, so CI's machine is not always faster than this one.

## Cause
signoff starts every bench, corner and sample at once, so the wall time is the total CPU time over
the cores, plus the faults at the end; the tests ran alone before the sign-off, for about 6.5
minutes. Much of the CPU time was the same runs made twice. Each bench ran alone at tt, with the
extracted bank (`signoff sim signoff/pll.toml BENCH --corner tt`, beside one other bench):

| Bench | CPU minutes | Runs also made by another bench |
|---|---|---|
| `blocks` | 42.9 | fine band runs 10.7, the model's block benches 7.8, pump 0.5 (the `loop` bench's) |
| `loop` | 71.9 | none: settling runs 33.3, ten-cycle runs 19.5, fine and probe runs 10.2, block benches 7.1 |
| `noise` | 25.0 | fine and probe runs 10.0, block benches 7.8, pump 0.1 (the `loop` bench's calibration at tt) |

The `blocks` and `loop` benches pick the target bands independently. At tt they picked the same
high-mode bands; in the low mode `blocks` took 13 to 15 and `loop` 12 to 14 and then 15, so 31 of
the 32 fine runs of `blocks` were among the `loop` bench's. Only the low mode's long settled run
(band 14 against 13) differed.

Running many jobs at once costs a little. Eight distinct oscillator runs of the fine fit, run 1, 2,
3, 6 and 16 copies of each at once on the idle machine, took 15.5, 14.7, 17.1, 16.6 and 18.1 CPU
seconds a run; with `chrt -b 0` (SCHED_BATCH) the 16 copies took 17.2. So 128 runs at once cost
about a fifth more than 16, and the scheduling class does not change that much.

## Fix
- `make check` runs the tests beside the sign-off and prints their log at the end, which takes the
  6.5 minutes that the tests ran alone off the wall time.
- The `loop` bench's runs are raised above the other benches' (`sim/bench.py`), so its lock runs
  start earlier.
- `pfd_cp_settled` at slow and -40 C draws the 20 samples of the locked static phase error row
  instead of 37. That pays for the 20 samples at fast and 125 C that the static phase error there
  needs: one sample alone took 171 CPU seconds at slow and -40 C and 144 at fast and 125 C
  (`/usr/bin/time` on `signoff sim ... pfd_cp_settled --samples 0`, on 58cedaa), so the 40 samples
  cost about what the 37 did.

The runs that two benches repeat are still made by each bench. The project's notes on signoff hold
that benches share no results and write no cache, so no run is kept for another bench to read.

## Tried and dropped
Each run that more than one bench needs, made once for the whole sign-off: `sim.spice.run` kept a
run's folder under `build/shared_runs`, keyed by the digest of its deck, header, cells and
parameters, behind a file lock, and a bench that asked for the same run copied it. A clean-clone
`.ci/run` of commit f31d8b7 with it took 80 minutes (4792 s) and about 622 CPU minutes, against
127 minutes and 972 before: `blocks` took 29 to 33 CPU minutes a corner against 69 to 76, and
`noise` 15 against 45, and the fits, model parameter files and placing runs of the `loop` bench
were byte for byte those of a run without it. It was taken out (5c0e154), because benches must
share no results and write no cache above their own run folders.

The 37 samples of `pfd_cp_settled` are about a fifth of the sign-off's CPU time, and in each
sample two thirds of each code's run is its 24 settling cycles from the operating point. Code 20
was run after code 28's last cycle in the same transient, with bit 3 falling while the pump is
idle and 12 cycles at zero skew before its bracket. In samples 1 to 8 its figure came out 4.6 to
6.1 ps above the one from its own operating point, and its charge per cycle still moved by 72 to
80 ps' worth over those 12 cycles, where it moves by 1.2 to 2.9 ps after 24 cycles from the
operating point. The pump takes tens of cycles to settle after a code step too, so the deck keeps
one transient per code.

## Result
A clean-clone `.ci/run` of 147404c, with the tests beside the sign-off, no runs shared and 40
`pfd_cp_settled` samples, took 73 minutes (4366 s) on 8 cores with nothing else running, and the
machine counted about 565 CPU minutes (`/usr/bin/time` around `.ci/run`). By each bench's own count
`loop` took 211 CPU minutes over its three corners, `blocks` 123, `noise` 26, `logic` 11 and
`stability` 10. The `loop` bench's ten-cycle runs ended 17 to 25 minutes after they started, and
the `pfd_cp_settled` samples, the lowest in priority, had made little progress before the `loop`
runs ended about 60 minutes in. CI's own run of 5a287c4 passed in 4280 s.

The clean-clone run of 99d6fb3's code, 127 minutes and 972 CPU minutes, had its tests before the
sign-off, 37 samples at slow and -40 C and the dump buffer before 58cedaa; the benches are otherwise the same, and the
rest of the difference to this run was not traced. The run is within CI's limit of 120 minutes, but
a machine half as fast would not finish, and it stays over the specification's aim of 30 minutes.
