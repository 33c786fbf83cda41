# Ten-cycle run: oscillator count flips on a feedback edge

## Seen
A ten-cycle run of the high mode at tt (`benches/tencycle.sp`, schematic, 300 ps step on a true
240 MHz reference) read 33 oscillator cycles in the ninth reference cycle and 32 in every other, so
the verdict said the loop divided wrongly. The feedback periods were all within 10 ps of 4.167 ns.

## Cause
The feedback edge comes a fixed divider delay after an oscillator zero crossing. In this run that
delay was within 1.5 ps of a whole number of oscillator periods, and as vtune moved it drifted
from 1.5 ps after the crossing to 0.4 ps before it. Counting crossings between feedback edges then
took one crossing into the ninth interval and would have dropped one from a later one. The
oscillator and the dividers were right all along.

## Fix
`sim/lock.py` `cycles_between` now moves every feedback mark to half an oscillator period after its
crossing before counting, using the mean lag of all marks. A real extra or missing oscillator cycle
still shows, which `tests/test_lock.py` checks in both orders beside the drifting case.
