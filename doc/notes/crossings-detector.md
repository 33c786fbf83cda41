# Detector and pump at the crossings

## Seen
The crossings run (`make crossings`) recorded no figure of the detector and pump bench, because its
first run, at slow_cold, was still going when that run was stopped. The same deck was then run once at
each other crossing on its own, without mismatch, through `sim.crossings.detector_and_pump`
(`benches/pfd_cp.sp` with the includes that signoff adds, schematic, on this revision). Each took about
four minutes of one core.

| Static phase error (ps) | fast_hot | slow_low_rc | fast_high_rc |
|---|---|---|---|
| Code 28, vtune 0.32 / 0.6 / 0.72 V | 10.5 / -0.2 / -0.3 | 3.1 / -1.4 / -0.5 | 2.9 / 1.6 / 2.7 |
| Code 20, vtune 0.32 / 0.6 / 0.72 V | **32.7** / 2.7 / 4.4 | 4.5 / -0.6 / 1.0 | 8.4 / 3.4 / 6.2 |
| `wide` in lock | never | never | never |

At fast_hot (ff, 125 C, 1.14 V) the lowest code that calibration accepts misses the 30 ps row at
vtune 0.32 V, without mismatch, while its up and down currents agree within 0.2 %. The signoff corners'
worst over 20 samples is 22.9 ps. The vtmon low threshold there is 0.316 V, so 0.32 V is a lock point
that the window allows.

These runs ended with an error after printing their figures, because ngspice echoes the deck's title,
which holds the word "error", and `sim.spice.run` takes such a line for a failure. The crossings'
detector run now lets that one line through. The run at slow_cold had not finished after 25 CPU
minutes in the crossings run.

## Cause
The dump buffer's offset at low vtune. At fast_hot and 0.32 V its NMOS pair is off and the output
device of its PMOS pair runs in triode, so the dump node sat 14.9 mV above vtune at code 20 and
5.4 mV at code 28, about 0.33 fC of charge a millivolt (see the note on the pump at fast and hot).
The pump's idle current at 0.32 V is under 1 nA and worth 0.02 ps.

## Fix
The dump buffer's PMOS pair is now 8u/4u, which gives 12.5 ps at code 20 and 3.4 ps at code 28 at
fast_hot and 0.32 V (detector deck at 0.32 V alone, no mismatch, schematic).
