# Logic bench: lock read before it could fall, and lock time through a calibration

## Seen
On the slow corner's parameter files (`python3 -m sim.logic`, model) two cases missed. `stale_codes`
reported a phase error of 2079.7 ps after lock, ending on low band 9 where band 12 is nearest at vmid.
`lock_time` reported 169.5 us from low to high mode, against the specification's 10 us.

## Cause
Both cases looked for `locked` right after writing CTRL. The sequencer drops `locked` a few clock
cycles after the write, so the bench saw the old lock, waited its 4 us and measured a loop that was
still acquiring with stale codes. The lock-time case also started the high mode from the reset
codes of the mode table, which do not hold the target at the slow corner, so the mode change went
through a band search and a calibration of 2 x 16384 reference cycles (137 us).

## Fix
Both cases wait 1 us after the write before they look for lock. The lock-time case first
calibrates each mode once, as a start-up does, and then times both mode changes with the codes
that the calibrations stored, from the request until the phase error stays under 20 ps with
`locked` set. On the slow corner's files the stale-codes case now relocks on band 12, and the lock
time is 1.85 us (high to low) and 1.84 us (low to high).
