# Detector and pump deck run time

## Seen
One sample of `benches/pfd_cp.sp` took 142 s of CPU at tt (2.2 to 4.5 minutes over the corners), and signoff runs 20 samples at each of three corners.

## Cause
Each of the six cases (two codes, three vtune values) called `alterparam` and `reset`, and a reset reloads and re-expands the whole deck, about 3 s each. Each case then ran three operating points from scratch. Plain Newton failed after its iteration limit, gmin stepping failed, and source stepping finished the job, so an operating point cost 600 to 2000 iterations at about 4 ms each. Each transient ran 9.2 ns at a 50 ps maximum step, of which the first 4.5 ns only cleaned up the receiver's first edges.

## Fix
The deck now sets the code lines and vtune with `alter` on the sources, so it never resets. Plain Newton and gmin stepping are switched off (`noopiter gminsteps=0`), and source stepping alone finds every operating point in 110 to 230 iterations with the same solution. The reference starts at mid-supply and dips low 0.4 ns before its first rising edge, which leaves the receiver's coupling node centred on its trip point as in steady state, so the compared edge comes at 0.5 ns and the transient ends after one cycle at 4.6 ns. The maximum step is 100 ps, and the charge comes from `integ()` of the saved points. One sample now takes 49 s of CPU at tt (`signoff sim signoff/pll.toml pfd_cp --corner tt --samples 0`).

The centred start changes the reference edge at the detector. The measured input skew at the detector pins went from +18 ps to -48 ps, and with the same pump the figure went from 33.0 to 41.6 ps at tt. The earlier stimulus started the coupling node at its trip point and gave the compared edge a full-swing kick, which a locked loop never sees. The deck still measures the first locked cycle after the operating point, as before. The second cycle differs by 2 to 4 ps at code 13.

The deck now runs two transients for each case, the second at the skew that cancels the first one's charge (see the note on the pump static phase error, Fix), and the larger detector flip-flops add devices. One sample takes 130 s of CPU at tt without mismatch (`signoff sim signoff/pll.toml pfd_cp --corner tt --samples 0`, run beside other work), and 20 samples at each of three corners take about 2.2 hours of one core.

The two transients of every case were most of the CI time of the 60 samples. Each case now starts at the skew that cancelled the charge of the case before, and runs again only while the skew that cancels its own charge lies 2 ps or more away, three transients at most. Without mismatch at tt, the first case needed two transients and the other five one each. Their figures moved by 0.0 to 0.2 ps against the deck with two transients everywhere, and the worst case went from 5.68 to 5.49 ps. The sample took 111 s against 163 s with two passes, both runs beside other work (`benches/pfd_cp.sp`, tt, schematic). In the clean-clone run of commit 2c00242 the mismatch samples needed 7 to 13 transients, 9.9 on average against 12 before, because a sample's own offset moves its first case further, and the static phase error came out at 1.7 to 22.3 ps (tt), 5.2 to 22.9 ps (slow) and 1.2 to 18.1 ps (fast) against 1.8 to 21.9, 6.0 to 21.8 and 1.1 to 17.5 ps with two transients in every case.

## Fewer passes
A pass now stands when the skew that cancels its charge lies within 4 ps of its own, where the limit was 2 ps. Near lock a picosecond of skew moves less than a picosecond's worth of the mean forced current, 0.83 ps at code 20 and 0.95 ps at code 28 in slow sample 2 at 0.6 V (line fits over nine passes 1 ps apart). The old estimate divided the charge by the whole current, so a pass 2 ps from lock could miss by up to 0.4 ps. The deck now divides by 0.9 of the current, and by the share that two passes of one case show once they lie 10 ps or more apart, which is 0.87 to 0.93 for the first case at slow and fast. A code 20 case starts at the skew that cancelled code 28 at the same vtune, moved by the step between the codes at the vtune before. The jump from code 28 at 0.72 V to code 20 at 0.32 V had cost a second pass at slow (4.5 ps). The supply is read from its source, which saves the first operating point.

The first case still takes two transients in most samples. Its first skew, 88 ps after the reference, puts the detector pins near zero skew at tt alone, 58 ps off at slow and 31 ps off at fast, and a sample's own offset adds to that.

The figures per case are below, before and after, in ps (`signoff sim signoff/pll.toml pfd_cp --corner C --samples 0`, and `--samples 2` at fast and slow, schematic).

| Code | vtune | tt | slow | fast | fast sample 1 | fast sample 2 | slow sample 1 | slow sample 2 |
|---|---|---|---|---|---|---|---|---|
| 28 | 0.32 V | 3.02, 3.06 | -0.04, 0.34 | 2.14, 2.40 | -4.27, -4.08 | -6.42, -6.21 | -8.45, -8.79 | -12.89, -12.90 |
| 28 | 0.6 V | 2.30, 2.22 | -3.25, -3.51 | 1.44, 1.53 | -2.62, -2.45 | -6.30, -6.31 | -12.17, -12.61 | -17.89, -17.26 |
| 28 | 0.72 V | 2.57, 2.45 | -3.63, -3.58 | 2.40, 2.51 | -0.40, -0.58 | -4.99, -4.90 | -13.00, -12.89 | -21.26, -21.28 |
| 20 | 0.32 V | 2.95, 2.54 | 0.89, 0.82 | 3.93, 4.17 | -2.22, -2.69 | -8.51, -8.55 | -8.46, -8.79 | -17.51, -17.48 |
| 20 | 0.6 V | 4.10, 4.40 | -0.68, -0.10 | 2.96, 3.12 | -0.82, -0.44 | -8.06, -8.21 | -8.74, -8.38 | -19.32, -20.26 |
| 20 | 0.72 V | 5.49, 5.37 | -0.44, -0.36 | 5.37, 5.30 | 2.84, 2.68 | -5.59, -5.65 | -8.62, -8.44 | -21.16, -21.78 |
| Worst case | | 5.49, 5.37 | 3.63, 3.58 | 5.37, 5.30 | 4.27, 4.08 | 8.51, 8.55 | 13.00, 12.89 | 21.26, 21.78 |
| Largest change | | 0.41 | 0.58 | 0.26 | 0.47 | 0.22 | 0.44 | 0.95 |

At tt the first two mismatch samples moved by at most 0.34 ps (worst cases 5.59 and 12.60 ps before, 5.39 and 12.53 ps after), with 10 and 8 transients before and 7 and 8 after.

The cost of the same runs is below. Each deck ran in ngspice on signoff's header and netlist with a closing `rusage`, old and new side by side on the shared machine. The CPU times carry the load of other work, so the Newton iterations are the steadier measure.

| Run | Transients | Newton iterations | CPU |
|---|---|---|---|
| tt | 7, 6 | 15194, 13165 | 49 s, 43 s |
| slow | 10, 7 | 18039, 13117 | 69 s, 52 s |
| fast | 9, 7 | 20338, 16572 | 71 s, 53 s |
| fast sample 1 | 9, 7 | 20250, 16312 | 65 s, 58 s |
| fast sample 2 | 9, 7 | 20112, 16587 | 57 s, 50 s |
| slow sample 1 | 10, 8 | 18656, 15328 | 71 s, 59 s |
| slow sample 2 | 12, 9 | 21819, 16943 | 67 s, 58 s |

Over the four mismatch samples the iterations fell by 19 % and the CPU time by 13 %, which is well short of halving it. A transient takes about 1700 Newton iterations over some 340 accepted and 110 rejected points, its operating point about 225 more, and a forced operating point 120 to 250. The transients are three quarters of a sample, and every case needs its own first cycle after an operating point, so six transients are the floor for this figure.

The figures moved by under 0.5 ps except for code 20 at 0.6 V at slow and three cases of slow sample 2 (0.58 to 0.95 ps). From the scatter of one pass alone, two passes at different skews differ by about 0.45 ps (one standard deviation). With fb moved in 1 ps steps over 8 ps in slow sample 2 at 0.6 V, the charge of one pass scatters by 0.03 to 0.04 fC (0.23 to 0.27 ps) about a straight line and the measured skew by 0.20 ps, one standard deviation each, because the time steps move with fb. The line fits put the figure at -19.90 ps for code 20 and -17.88 ps for code 28, where the old deck gave -19.32 and -17.89 ps and the new one -20.26 and -17.26 ps. The old deck itself moves by up to 0.34 ps at slow without mismatch when its first skew is 80 ps instead of 88 ps. With a 2 ps window the new deck still differs from the old one by up to 0.58 ps at slow and 0.94 ps in slow sample 2.

We tried the changes below and did not keep them (tt, code 28, 0.6 V unless named).

| Change | Result |
|---|---|
| Three reference cycles at one skew in one transient | 2.18 ps from the first cycle, -0.28 and -0.33 ps from the second and third, so a later cycle does not stand in for the first locked one |
| DC sweeps of vtune for the forced currents, four a sample | 260 to 410 iterations a sweep, but one sweep at tt took 2800 when a step lost convergence. Against the forced operating points a sample gained 4 to 12 % at slow and fast and lost 10 % at tt |
| Reference dip and detector enable at 0 ps, a 200 ps maximum step, or both | 1 to 4 % fewer points, mean over five skews within 0.07 ps |
| reltol 1e-3 | half the time, figure -5.8 ps against 2.3 ps |
| trtol 20 | a quarter less time, figure 4.3 ps against 2.3 ps |
| KLU, or itl4 of 20 or 50 | no gain beyond the scatter of the load |
| Fixed source stepping, srcsteps of 3 to 10 | the operating point failed after about 35000 iterations |

## The wide-pulse flag
Seen: the detector's wide-pulse flag, built of kit cells (and2, dlygate4sd1, or2, a21oi and three
dfrbp flip-flops), held 190 of the detector's 234 transistors, and the detector is in every deck of
`pfd_cp`, `pfd_cp_settled`, the model's detector and pump-train benches, the settling runs and the
ten-cycle runs. In a settling run (tt, low mode, first 8 ns, `perf`) PSP103's evaluation took about
70 % of the CPU, so each transistor costs about the same on every Newton iteration, whether it
switches or not.

Fix: the flag is now `pfd_wide`, the same logic in 102 transistors (`analog/pfd.spice`): a NAND of up
and qdb and of dn and qub, each against itself through two inverters, one OAI gate for the long pulse,
a flag flip-flop of two static latches with clear, and seen1 and seen2 as transmission-gate
flip-flops. The input stage has the and2_1's sizes, so up, dn, qub and qdb keep their load. Without
mismatch the flag's threshold lies within 4.2 % of the kit-cell section's at tt, ss at 125 C and
-40 C and ff at -40 C and 125 C, and pulse trains and the enable give the same wide sequence (a bench
of both sections side by side, not committed).

Runs on the circuits that commit 99d6fb3 holds (schematic), each beside the deck with the kit-cell flag:
- the settling deck at tt, low mode, first 60 ns: 53.1 against 77.0 CPU seconds, vtune within 44 uV;
- a `pfd_cp_settled` sample at slow and -40 C (sample 1): 214 against 283 CPU seconds.
- `pfd_cp_settled`'s deck without mismatch at code 20 and vtune 0.33 V: +0.86, +0.06, -2.61, +0.75
  and -14.62 ps at slow and -40 C, tt, ff at 1.26 V and -40 C, ss at 1.14 V and 125 C, and ff at
  1.14 V and 125 C, against +1.0, +0.2, -2.6, +1.0 and -14.5 ps with the kit-cell flag.
