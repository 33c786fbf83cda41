# Logic: band steps back and forth at a gap

## Seen
Where the target falls between two adjacent bands whose ranges between the vtmon thresholds do not
meet, each band locks with vtune outside the window, on opposite sides. A host that authorises a step
on every vtune flag then steps the band without end. In the logic bench case `gap_at_carry` (model,
`logic_gap.params` of f3c9c78, bands 15 and 16 of the low mode 0.3 % either side of the target at the
thresholds, with the logic of f3c9c78) the band changed 96 times in 200 us, and `locked` fell for
each step.

## Cause
A step followed any vtune flag, with no memory of the step before it.

## Fix
The logic remembers the direction of the last step. A step back to the band just left waits until the
loop has spent 1024 cycles (8.5 us) in Locked with vtune inside the window since that step. Step and
Acquire do not count, because the settle holds vtune at vmid. STATUS bit 6 shows a withheld step. With
the change the same case steps once, from band 16 to 15, and stays locked there at vtune 0.248 V with
the withheld bit set.
