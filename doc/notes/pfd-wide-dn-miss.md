# Wide flag missed long dn pulses

## Seen
In the detector and pump transient at tt, `wide` rose for an up pulse of 0.7 ns or more but stayed low with fb leading ref by 1 ns, where the dn pulse has a 1.2 ns part that up does not overlap.

## Cause
The flag flip-flop was sampled and cleared on the rising reference edge. A dn pulse ends at that same edge, and its long-pulse detector plus the flip-flop's clock-to-output delay set the flag about 0.1 ns after the sampling edge, so the clear pulse wiped it before the next sample.

## Fix
The flag is now sampled and cleared on the falling reference edge, half a cycle after the compared edge. In the same bench `wide` stays low in lock and with 0.3 ns of skew, and rises for 0.6 ns or more of either sign at tt, and for 1 ns of skew at slow and fast.

The first delay cell of each branch is now a dlygate4sd1 in place of a dlygate4sd3, so the flag marks an unmatched part over about 0.3 ns, as the design review asks. With the reworked detector, `wide` stays low with 0.3 ns of skew of either sign and rises with 0.4 ns (tt, vtune 0.6 V, code 28, the stimulus of `benches/pfd_cp.sp` with fb moved by 0.2 to 0.4 ns, no mismatch).
