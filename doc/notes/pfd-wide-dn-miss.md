# Wide flag missed long dn pulses

## Seen
In the detector and pump transient at tt, `wide` rose for an up pulse of 0.7 ns or more but stayed low with fb leading ref by 1 ns, where the dn pulse has a 1.2 ns part that up does not overlap.

## Cause
The flag flip-flop was sampled and cleared on the rising reference edge. A dn pulse ends at that same edge, and its long-pulse detector plus the flip-flop's clock-to-output delay set the flag about 0.1 ns after the sampling edge, so the clear pulse wiped it before the next sample.

## Fix
The flag is now sampled and cleared on the falling reference edge, half a cycle after the compared edge. In the same bench `wide` stays low in lock and with 0.3 ns of skew, and rises for 0.6 ns or more of either sign at tt, and for 1 ns of skew at slow and fast.
