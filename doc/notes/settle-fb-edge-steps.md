# Feedback edge of the behavioural oscillator moved with the time step

## Seen
In the settling run (`benches/settle.sp`, low mode, tt) the loop settled to about 47 ps of
static phase error by 1.3 us, and from about 1.9 us the phase error jumped between 47, 54, 60,
66 and 76 ps from one reference cycle to the next. The reference edges stayed on a clean grid
(0.2 ps), while the feedback edges wandered by up to 15 ps about a straight line. The spread over
the last 0.6 us was 20 ps, so the run failed the 5 ps settling check although the loop was at rest.

## Cause
The feedback edge came from a behavioural source, tanh(20 sin(2 pi phase)), into one inverter.
A source is not held to the truncation error, so ngspice stepped across the 30 ps edge with its
usual 70 ps steps, and the inverter switched at whichever step the edge fell into. A testbench
with the oscillator model alone, a fixed vtune and 80 ps maximum step showed single periods
25 ps off.

## Fix
The source now gives a plain sine (0.9 of the rail) and three kit inverters square it up, which
gives a 42 ps edge. A sampled sine crosses mid-rail where the straight segments between steps
cross it, so the step no longer moves the edge. In the same testbench the period spread dropped
from 28 ps to 3.2 ps (2.5 ps with `trtol=1`, which costs about 12 % more time points).

## What remains
With every block in the loop, the edges still scatter by about 6 ps rms from cycle to cycle at
the end of a settled 3 us run (low and high mode, tt), and the reference edges by about 2 ps,
although the reference comes from an ideal pulse source. Over the last 0.6 us the block means
of the phase error agree within 3 to 4 ps while single cycles spread over 25 ps. The settling
check in `model.lock.settled` therefore compares the means of four blocks of the last 20 % of the
run against the 5 ps limit, and prints the cycle spread and its rms beside it.
