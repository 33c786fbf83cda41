# Logic: STATUS read stale after a CTRL write

## Seen
A host that writes CTRL and reads STATUS in the next cycle saw the old sequence's flags. In the logic
bench (model, `python3 -m sim.logic --case NAME` on the parameter files of f3c9c78, with the logic of
f3c9c78), `status_after_write` read STATUS 0x11 (locked and done) in the cycle after a mode change, and
`poll_after_mode_change` ended its poll for locked 0.025 us after the write, while the loop was only
starting the new mode. `third_timeout` ended with STATUS 0x30, done and failed set together.

## Cause
STATUS took locked from the flop that drives `locked_o`, which falls two cycles after the write, and
done stayed from the last calibration until a new search cleared it. The third Acquire timeout set
failed without clearing done.

## Fix
A write that starts a calibration, or whose mode differs from the running one, now hides locked, done,
failed and the withheld step in STATUS, and drops `locked_o`, from the next cycle until the new sequence
reaches Locked or Failed. Failed clears done, and each new sequence clears failed. On the same files
with the change, `status_after_write`, `poll_after_mode_change` (locked read 1.64 us after the write)
and `third_timeout` pass.
