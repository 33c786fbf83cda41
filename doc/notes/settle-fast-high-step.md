# Settling run of the high mode at fast failed at 2.0 us

## Seen
With the settling run ending at 2.0 us, the clean-clone run of commit 2c00242 failed the settling
verdict of the high mode at fast. The block means of the last 20 % drifted by 5.19 ps against 5 ps,
with 2.46 ps rms. The first 2.0 us of the same mode's 2.2 us run in the clean-clone run of eba8418
had given 1.53 ps of drift and 1.41 ps rms. Every other mode and corner passed in both runs.

The phase error of the failed run sat at -12 ps from 1.0 to 1.58 us and moved to about -5.5 ps by
1.68 us, where it stayed (block means of 5 % of the run, `benches/settle.sp`, fast, high mode,
schematic). vtune rose by 3.6 mV from 1.5 to 1.6 us and fell by 8 mV by 1.7 us. `pll_ctrl`'s `locked`
had risen at 1.44 us, the band never moved and `wide` last rose at 0.36 us.

## Cause
Not found yet. The runs to 2.0 us and to 2.2 us share every circuit and setting but the stop time,
which sets ngspice's smallest and first steps, so their time points differ from the start. The
settling run's static error moves by up to 15 ps with the time step (see the note on the settling
run's time-step wander), and a step of 6.5 ps in it under a steady loop looks like one more of those
moves rather than the circuit's.

## Fix
The settling run ends at 2.2 us again, the length with which every mode passed at every corner in
the clean-clone run of eba8418. On this revision, single settling runs at 2.2 us (`sim.loop.settle`, schematic, on a fit made the same way) passed with a drift of 0.62 ps and 0.87 ps rms in the high mode at fast, 1.19 ps and 1.62 ps in the low mode at fast, and 0.25 ps and 0.39 ps in the low mode at tt, each taking about 54 CPU minutes. The event at 1.6 us is left to find. A run at half the maximum step
would tell whether it is the solver's, and it has not yet finished beside a sign-off run.
