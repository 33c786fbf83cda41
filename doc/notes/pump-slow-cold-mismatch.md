# Static phase error with mismatch at slow and cold

## Seen
A detector and pump deck at the slow_cold crossing (ss, 1.14 V, -40 C, slow R, C and coil Q) with
the kit's mismatch models gave up to 49.8 ps of static phase error at pump code 20 and vtune 0.331 V,
the low vtmon threshold, against 30 ps. Four of its 20 samples were over 29 ps, and without mismatch
it gave 8.1 ps. In that deck the reference reached the detector through a `sg13g2_buf_2` driven from
an ideal source with 30 ps edges, and the feedback through a second `sg13g2_buf_2`, each with the
wire that `pll` places. No bench of ours combined mismatch with this crossing: `pfd_cp` draws its 20
samples at tt, slow and fast only, and `make crossings` runs it once without mismatch.

A copy of that deck here (both paths from ideal 30 ps edges into a `sg13g2_buf_2`, code 20, vtune
0.29 of vdd, 40 cycles at zero skew, then 20 ps early and late for four cycles each) gave -10.5 ps
without mismatch and -44.1, -41.0 and -40.7 ps in 3 of 19 samples (seeds 10, 2 and 4), with the
others between -28.9 and +2.9 ps. The charge per cycle at zero skew settled within about 20 cycles.

## Cause
Two parts add up, and neither is the DC current mismatch alone.

Most of each sample's error is timing. A 0 V meter on each of the four steering switches gives, per
cycle, the share of each source's charge that reaches vtune. The charge that the up side delivers
for longer than the down side was 37 to 40 ps worth in the three failing samples, against 10.7 ps
without mismatch, and the source currents' difference added -14 to +10 ps. Taking the edges of
every stage in 20 samples, the spread (sd) of the up-minus-down width splits as below.

| Stage | sd (ps) |
|---|---|
| Input buffers of the detector (kit `sg13g2_buf_4`, 0.74 um NMOS in the first stage) | 5.5 |
| Flip-flops, clock to output | 3.4 |
| Flip-flops, reset to output | 2.6 |
| Each flip-flop's reset inverter | 1.9 |
| Inverters from the flip-flops to the switch gates, leading edge | 3.9 |
| The same, trailing edge | 4.2 |
| Source currents over the 0.64 ns overlap (7 samples) | 8.5 |

At slow and cold every stage is slow (767 ps from the reference pin to the up switch gate), so a
spread of one or two percent a stage gives several picoseconds. The kit draws a device's length
with 2 nm of spread whatever its width, so wider devices alone do not remove it.

The other part is the deck's reference. In `pll` the reference comes through `refbuf`, whose output
`sg13g2_buf_2` is driven by the receiver's small second stage, not by a 30 ps edge. Its edge at the
detector pin is slower (10 to 90 % in 121 ps against 100 ps at slow and cold), and the detector's
input buffer then takes 147 ps from pin to flip-flop clock against 138.5 ps. Measured at the pins'
mid-supply crossings, the cancelling skew moves by 9 ps: the same deck without mismatch gives -10.0
ps with the ideal-edge `sg13g2_buf_2` and -0.9 ps with `refbuf`. The feedback's driver made no such
difference (a `sg13g2_buf_1` before its `sg13g2_buf_2` moved the figure by 0.1 ps).

## Fix
The bench `pfd_cp_settled` (`benches/pfd_cp_settled.sp`) holds the detector and pump as `pll` wires
them: the reference through 50 ohm into `refbuf`, the feedback from a `sg13g2_buf_1` into a
`sg13g2_buf_2` as the divider's output, the wires and loads of `pll` and of the logic's inputs, the
pump on its own bias, vtune held at 0.29 of vdd. Each of codes 28 and 20 settles 24 cycles at zero
skew at the pins, then takes three cycles 10 ps either side of the skew that the settled charge and
the forced current predict, and the static phase error is the zero of the line through the last
cycle of each. The row `static_phase_error_slow_cold` holds it to 30 ps with 20 samples at the slow
corner at -40 C.

With that bench the present detector and pump meet the row, so the circuit is unchanged. The
attempts below, which shrink the timing spread, each moved the error without mismatch by more than
they gained.

## Attempts
Each row is the deck above at slow and cold, code 20 alone, 20 samples (40 settling cycles, four in
each bracket), schematic.

| # | Change | Without mismatch | Samples, least to most | Spread (sd) |
|---|---|---|---|---|
| 0 | none | -0.9 ps | -25.1 to +19.2 ps | 12.2 ps |
| 1 | detector input buffers as two inverters of 4u/6u and 8u/12u, first two or three inverters of each path and the pump's first up inverter twice as wide | -5.4 ps | -32.1 to +10.1 ps (14 samples) | not taken |
| 2 | 1, with the pump's down sources, replica down sources and reference diode at 4u/4u | -14.6 ps | -43.0 to +3.7 ps | 10.2 ps |

Attempt 2 cut the spread by a sixth, but the larger down sources add capacitance on `sn`, whose
charge at each change-over moved the error without mismatch by 9 ps. A trim of the paths to bring it
back would hold at one corner only, since the up path crosses one more NMOS stage than the down path.

## Runs
The 24-cycle settle gave within 0.6 ps of the 40-cycle one in four samples, and 40 cycles within
0.02 ps of 100 in one, at slow and cold. A relative tolerance of 1e-4 gives within 0.7 ps of 3e-5 in
four samples. A relative tolerance of 1e-3 moved the figure by 13 ps in one run and by 6 and 330 ps in
two samples at code 28, and a truncation tolerance (trtol) of 20 by up to 4.6 ps, so neither is used.
With an iteration limit of 1000 alone, 6 of 21 samples found no operating point at code 20; with the
1 Tohm shunt added, every operating point of 21 samples at both codes was found.

`signoff sim signoff/pll.toml pfd_cp_settled --corner slow --samples 20` with the deck of 94b81ad on
the circuits of c60156e (schematic) meets the row: the worst case of each sample is 1.7 to 25.6 ps, the largest being sample
10 (-24.6 ps at code 28 and -25.6 ps at code 20), and the settled charge moved by 1.1 to 3.1 ps worth
over ten cycles. The 20 samples took 944 s of wall time and about 100 CPU minutes, eight at a time.
That is with the deck forcing the up current alone, since the bracket's own slope gives the gain, and
reading the charge without the filter's leakage, some 7 pA at -40 C; with a leakage run and both
forced currents, the same samples took about 135 CPU minutes and gave figures within 0.5 ps of these.
In CI the samples share the cores with every other bench from the start, so the bench's time-out is
150 minutes, as for the other long benches.
