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
The error of a sample is the sum of many small mismatches along the detector's and the pump's paths,
and no one stage sets it.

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

The kit's `mm_ok=0` instance parameter turns mismatch off in one device, which splits the spread by
block. With mismatch in one group of devices alone, the spread (sd) of the figure at code 20 over
samples 1 to 12 was as below, against 14.2 ps with every device drawn (samples 21 to 40).

| Devices drawn | Mean (ps) | sd (ps) |
|---|---|---|
| Detector, with its kit cells | -2.6 | 11.6 |
| Detector's input buffers (`sg13g2_buf_4`) | -2.2 | 4.3 |
| Detector's flip-flops | -0.8 | 5.3 |
| Detector's five inverters to `up` and `dn` | -1.5 | 5.3 |
| Pump | -1.7 | 8.7 |
| Pump's switch drives, dump gates and switches | -2.5 | 5.4 |

In the pump the up switches' gates swing to 0 V, and at vtune 0.33 V `sp` sits at 0.72 V, so the
on switch runs in saturation and `sp` follows its gate-source voltage. The main and dump switches'
thresholds differ, and at the operating point `sp` moved by 3.4 mV (sd over samples 1 to 20) between
the two paths, where `sn` moved by 1.4 mV. The up and down currents differ by 0.72 % (sd over the
same samples), which gives about 4.6 ps over the 0.64 ns overlap.

The deck's reference moves the mean, not the spread. In `pll` the reference comes through `refbuf`,
whose output `sg13g2_buf_2` is driven by the receiver's small second stage, not by a 30 ps edge. Its edge at the
detector pin is slower (10 to 90 % in 121 ps against 100 ps at slow and cold), and the detector's
input buffer then takes 147 ps from pin to flip-flop clock against 138.5 ps. Measured at the pins'
mid-supply crossings, the cancelling skew moves by 9 ps: the same deck without mismatch gives -10.0
ps with the ideal-edge `sg13g2_buf_2` and -0.9 ps with `refbuf`. The feedback's driver made no such
difference (a `sg13g2_buf_1` before its `sg13g2_buf_2` moved the figure by 0.1 ps).

## Bench
The bench `pfd_cp_settled` (`benches/pfd_cp_settled.sp`) holds the detector and pump as `pll` wires
them: the reference through 50 ohm into `refbuf`, the feedback from a `sg13g2_buf_1` into a
`sg13g2_buf_2` as the divider's output, the wires and loads of `pll` and of the logic's inputs, the
pump on its own bias, vtune held at 0.29 of vdd. Each of codes 28 and 20 settles 24 cycles at zero
skew at the pins, then takes three cycles 10 ps either side of the skew that the settled charge and
the forced current predict, and the static phase error is the zero of the line through the last
cycle of each. The row `static_phase_error_slow_cold` holds it to 30 ps at the slow corner at -40 C.

Its first 20 samples gave 1.7 to 25.6 ps. Run with the seeds of samples 21 to 40, the same deck gave
1.5 to 35.4 ps, and sample 37 is the first that misses (-35.4 ps at code 20, -29.3 ps at code 28).
Over samples 21 to 40 the mean is -4.2 ps and the spread 14.2 ps (sd) at code 20, and -3.1 and 13.9
ps at code 28. With that spread several percent of chips land beyond 30 ps, and a run of 20 samples
passes or fails by chance. The row therefore takes 37 samples.

## Fix
The detector's flip-flops are single-phase clock stages with D tied high (`pfd_tspc`), clocked
straight from the pins. A rising clock pulls `qb` low through a two-high NMOS stack, and the reset
lifts it through one PMOS. A NAND of `qb` and the inverted force line gives `up` or `dn`, which go
straight to the pump. From the reference pin to the up switch's gate that is five stages, the pump's
three included, where the kit buffers, the master-slave flip-flop and the inverters made thirteen:
281 ps against 776 ps at slow and -40 C without mismatch (attempt 5 below). The reset is a NAND of `up` and `dn`, two
small inverters and a NAND with `en`, and the switch gates' pulses overlap for about 0.44 ns there
against 0.65 ns.

The up path crosses one more pump stage than the down path. With sharp edges from the detector that
stage widened the up switch's gate pulse by 27 ps at slow and -40 C, -24.5 ps of error without
mismatch. The up NAND's pull-up is 4.2 um against 6 um on `dn`, so that `up` rises later by as much.
Without mismatch, at code 20 and vtune 0.33 V, the figure is then +1.0 ps at slow and -40 C, +0.2
ps at tt, -2.6 ps at fast, +1.0 ps at slow and 125 C, and -14.5 ps at the fast_hot crossing (ff,
1.14 V, 125 C), each with the slow corner's resistors and capacitors.

With mismatch the detector's share of the spread fell from 11.6 to 4.3 ps (sd, samples 1 to 12), and
the pump's, 8.4 ps, now sets it. The pump is unchanged.

## Attempts
Rows 0 to 2 are the copy of the first deck, with the reference through `refbuf`, at slow and cold,
code 20 alone, 20 samples (40 settling cycles, four in each bracket), schematic. Rows 3 to 6 are
`pfd_cp_settled` at code 20 alone, samples 1 to 16; a sample draws other devices once the netlist
changes, so rows 5 and 6 are other chips than rows 3 and 4.

| # | Change | Without mismatch | Samples, least to most | Spread (sd) |
|---|---|---|---|---|
| 0 | none | -0.9 ps | -25.1 to +19.2 ps | 12.2 ps |
| 1 | detector input buffers as two inverters of 4u/6u and 8u/12u, first two or three inverters of each path and the pump's first up inverter twice as wide | -5.4 ps | -32.1 to +10.1 ps (14 samples) | not taken |
| 2 | 1, with the pump's down sources, replica down sources and reference diode at 4u/4u | -14.6 ps | -43.0 to +3.7 ps | 10.2 ps |
| 3 | detector input buffers as two inverters of 4u/2u and 8u/5u, no delay cell in the reset path, the first three inverters of each path twice as wide | -5.1 ps | -27.7 to +23.7 ps | 13.4 ps |
| 4 | 3, with the up and dump switches 16 um wide, the replica switch and the dummy to match, the last up inverter 16u/12u and the dump gate twice as wide | -15.8 ps | -34.4 to +11.9 ps | 12.8 ps |
| 5 | single-stage flip-flops clocked from the pins, NAND outputs straight to the pump, reset through two small inverters | -24.5 ps | -44.1 to -10.9 ps | 8.7 ps |
| 6 | 5, with the up NAND's pull-up at 4.2 um (the circuit now) | +1.0 ps | -17.2 to +15.4 ps | 8.7 ps |

Without mismatch the circuit before attempt 5 gave -1.3 ps in `pfd_cp_settled` at code 20. With
mismatch in one block alone (samples 1 to 12, attempt 5), the detector gave a spread of 4.3 ps and
the pump 8.4 ps.

Attempt 2 cut the spread by a sixth, but the larger down sources add capacitance on `sn`, whose
charge at each change-over moved the error without mismatch by 9 ps. A trim of the paths to bring it
back would hold at one corner only, since the up path crosses one more NMOS stage than the down path.
Attempt 3 made the input buffers and first inverters larger and shortened the overlap, and the
spread did not fall. With the wider up switches of attempt 4 alone, the `sp` step at the operating
point fell from 3.4 to 2.3 mV (sd over samples 1 to 20), but in the transient the spread stayed, and
the switches' larger gates on the drives moved the mean.

## Runs
The 24-cycle settle gave within 0.6 ps of the 40-cycle one in four samples, and 40 cycles within
0.02 ps of 100 in one, at slow and cold. A relative tolerance of 1e-4 gives within 0.7 ps of 3e-5 in
four samples. A relative tolerance of 1e-3 moved the figure by 13 ps in one run and by 6 and 330 ps in
two samples at code 28, and a truncation tolerance (trtol) of 20 by up to 4.6 ps, so neither is used.
With an iteration limit of 1000 alone, 6 of 21 samples found no operating point at code 20; with the
1 Tohm shunt added, every operating point of 21 samples at both codes was found.

With the present detector (the circuits that commit 99d6fb3 holds, whose wide-pulse flag is built of
transistors),
`signoff sim signoff/pll.toml pfd_cp_settled --corner slow --at temp=-40` gives 1.5 to 20.6 ps over
the 37 samples, the largest being sample 5 (+20.6 ps at code 20, +17.9 ps at code 28); at code 20
their mean is +1.7 ps and their spread 9.4 ps (sd). `pfd_cp` with 20 samples a corner gives 2.7 to
16.9 ps at tt, 2.3 to 20.5 ps at slow and 2.2 to 15.1 ps at fast. At the slow corner (125 C) the
spread at vtune 0.72 V is 10.1 ps at code 28 and 11.0 ps at code 20, the largest of any corner; the
pump sets that spread too. The flag's transistors come before the pump's in netlist order, so these
samples draw other pump devices than the runs of the same flip-flops with the kit-cell flag, which gave 0.5 to
23.1 ps (samples 1 to 5 from signoff, 6 to 37 from the deck it wrote for sample 1, with the seed
set) and 2.0 to 28.8 ps at slow in `pfd_cp`.

Before the detector changed, `signoff sim signoff/pll.toml pfd_cp_settled --corner slow --samples 20` with the deck of 94b81ad on
the circuits of c60156e (schematic) gave 1.7 to 25.6 ps for samples 1 to 20, the largest being sample
10 (-24.6 ps at code 28 and -25.6 ps at code 20). Samples 21 to 40 come from the deck that signoff
wrote for sample 1, with its seed set to the sample's and run by ngspice alone on the same circuits;
sample 1 run that way repeats signoff's figure at code 20 (-14.03 ps). The attempts and the split by
block were run the same way. A sample takes about 5 CPU minutes, and in CI the samples share the cores
with every other bench from the start, so the bench's time-out is 150 minutes, as for the other long
benches.
