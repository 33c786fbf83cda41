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
- `sim/spice.py`: a run asked for with `share=True` is made once for the whole sign-off. Its key is
  the digest of the files of its prepared folder (deck, header, cells, parameters) and of the log
  lines it lets through. The first bench to reach it takes a file lock, makes it and stores the
  folder; a bench that asks while it runs waits on the lock and copies it. A failed run stores
  nothing. The Makefile's `signoff` target names a fresh folder for this in `SIM_SHARED_RUNS`.
- The oscillator runs, the model's block benches and the pump's filter and current runs share.
  `blocks` asks for the block benches and the pump after its oscillator runs, so `loop`, at its
  higher priority, has started them; `noise` takes the `loop` bench's priority.
- `make check` runs the tests beside the sign-off and prints their log at the end.

Two processes that asked for the detector bench at tt at once ran it once: the second waited, took
0.9 CPU seconds and printed the same figures.

## Tried and dropped
The 37 samples of `pfd_cp_settled` are about a fifth of the sign-off's CPU time, and in each
sample two thirds of each code's run is its 24 settling cycles from the operating point. Code 20
was run after code 28's last cycle in the same transient, with bit 3 falling while the pump is
idle and 12 cycles at zero skew before its bracket. In samples 1 to 8 its figure came out 4.6 to
6.1 ps above the one from its own operating point, and its charge per cycle still moved by 72 to
80 ps' worth over those 12 cycles, where it moves by 1.2 to 2.9 ps after 24 cycles from the
operating point. The pump takes tens of cycles to settle after a code step too, so the deck keeps
one transient per code.

## Result
A clean-clone `.ci/run` of commit f31d8b7 took 80 minutes (4792 s) on 8 cores with nothing else
running, against 127 minutes before, and the machine counted about 622 CPU minutes against 972. The
`blocks` bench took 29 to 33 CPU minutes a corner against 69 to 76, and `noise` 15 against 45. The
loop bench's lock runs started 22 to 27 minutes after the start, against 37 to 46. The fits, model
parameter files and placing runs of the `loop` bench at tt, slow and fast are byte for byte those of
a run of 00d4eb9, in which no run was shared. The sign-off's verdict and rows are those of the run
before: 62 of 64 rows met, with the two listed in `signoff/pending`, and the faults caught.
