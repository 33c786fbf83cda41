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
