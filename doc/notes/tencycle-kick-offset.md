# Ten-cycle run started its tank off the fit's frequency

## Seen
In the clean-clone sign-off run the free-running oscillator of the ten-cycle run (`benches/tencycle.sp`,
high mode) sat 0.262 % above the fit's lock point at slow and 0.202 % below it at fast, against 0.014 % at
tt. At slow the step shrank from 294 to 146 ps in ten cycles, but the verdict took off the drift that the
open-loop part had measured and credited the loop with only 32 ps of the 88 ps that the loop equations
predict, so the high mode failed its lock row there.

## Cause
The ten-cycle run still started its tank with an `.ic` across the primary, the start that the oscillator
bench had dropped (see the note on the oscillator bench's kick). The `.ic` offsets every AC-coupled node of
the varactor and the bank, and they return through their bias resistors over tens of nanoseconds. The
oscillator bench (`benches/osc.sp`, slow, high mode, band 12, vtune 0.6 V, schematic) shows it. Started
by its 60 ps current kick it read 7.6958 GHz at 6 ns, 7.6975 GHz at 12 ns and 7.7004 GHz at 20 ns. Started
by the ten-cycle run's `.ic` it read 7.7190 GHz at 12 ns and 7.7156 GHz at 20 ns, 0.28 % and 0.20 % high.
So the free-running period that the run measured before closing the loop was still moving, and the
drift it took off the correction was not the drift during the ten cycles.

## Fix
The ten-cycle run and the whole transistor run now start the tank with the oscillator bench's own
current kick from the operating point, at the swing that the mode table gives both benches
(`kick_swing` in `sim/modes.py`).

The ten-cycle run of the high mode at slow, on the fit of the same clean-clone run and with the pump
of that run, then put its free-running oscillator 0.037 % above the fit's lock point, and the loop
corrected 111.9 ps of the 297 ps step in ten cycles against 90.2 ps from the loop equations, so the
run passes (`sim.loop.ten_cycle`, schematic).
