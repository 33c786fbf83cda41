# Logic: calibration request lost in the Mode state

## Seen
CTRL 0x1B then 0x1F, two cycles apart, should change to the high mode and calibrate it. In the logic
bench case `start_in_mode_state` (model, on the parameter files of f3c9c78, with the logic of f3c9c78)
the second write landed in the Mode state and no calibration followed it. The loop settled on the
high mode's stale codes, timed out in Acquire and only then searched, and STATUS read done 270 times
from the old calibration before the new one ran. Lock came 169.5 us after the writes.

## Cause
Mode cleared the search request without looking at the one that arrived in its own cycle.

## Fix
Mode keeps a request written in its cycle, and the sequencer returns to Mode in the next one and
searches. With the change the same case passes: the calibration starts at once, done reads 0 until it
ends, and lock comes 165.0 us after the writes.
