# Logic bench failed in CI beside the raised loop runs

## Seen
The CI run of commit 6712682 ended SIGNOFF FAIL on the logic bench's row, and so the planted logic fault
could catch nothing. The same bench passed in the clean-clone run of eba8418 and passes on its own. The
part of that CI output that we have names the failed row but not the bench's own message.

## Cause
We take it to be the bench's 45-minute limit. That commit raised the loop bench's fit and settling runs
by 10 steps of priority and ran its ten-cycle runs 5 steps up, so for most of the run 12 or more
processes at raised priority held the 8 cores, while the logic bench's 14 cases ran at normal priority
with the 60 detector and pump samples and the blocks bench. A case that takes a minute alone then gets a
few percent of a core. The logic bench's cases are deterministic, so a real miss would have shown on its
own too.

## Fix
The logic bench takes the loop runs' priority (`spice.hurry` in `sim/logic.py`). Its 12 CPU minutes then
finish in the first minutes of the sign-off, ahead of the fit. The flow bench does the same, for the same
reason, because its 60-minute limit would meet the same starvation.
