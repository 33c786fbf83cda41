# Pump static phase error at fast and hot

## Seen
At the crossing fast_hot (ff, 125 C, 1.14 V) the detector and pump deck gave 33.1 ps of static phase
error at code 20 and vtune 0.32 V and 10.2 ps at code 28, without mismatch (`benches/pfd_cp.sp` at
0.32 V alone, with a 0 V meter on every pump terminal that touches vtune, on the working tree based
on 64e49ea, schematic). A constant leak would give 23 ps at code 28, so the charge depended on the
code.

## Cause
The pump's idle current is not it. With up and dn low and vtune held at 0.32 V the pump gives
0.73 nA at code 28 and 0.68 nA at code 20 (same run, DC operating point), worth 0.015 and 0.020 ps.

| Path into vtune, idle | Code 28 (nA) | Code 20 (nA) |
|---|---|---|
| Up switch XMSU, channel and drain junction | 0.29 | 0.25 |
| Down switch XMSD | -0.01 | -0.01 |
| Up dummy XMSUX, junctions to sp | 0.26 | 0.22 |
| Down dummy XMSDX | 0.06 | 0.06 |
| Gates of XLF1, XMA6 and XMB6 | 0.13 | 0.16 |
| Whole pump | 0.73 | 0.68 |

The off code segments of the sources leak into sp and sn, so they are part of the forced currents,
which agree within 0.18 % at both codes. The replica sits 6.8 mV above vtune at both codes, so it
does not follow the code either. The charge comes through the two switches during the pulses (58.9
and -58.7 fC at code 20), and what sets their difference is the dump node, 5.4 mV above vtune at
code 28 and 14.9 mV at code 20. At 0.32 V the dump buffer's NMOS pair is off, and the PMOS pair's
output device XMB6 has only 0.12 V (code 28) and 0.085 V (code 20) from source to drain, which is
triode at 125 C. Code 20 leaves XMB9 less current, so bo1 rises and the margin is smaller.

Moving the dump offset moved the figure by 2.2 ps a millivolt at code 20 and 1.7 ps at code 28,
about 0.33 fC a millivolt, and the line through both points passes within 1 ps of zero at no
offset. The dump offset therefore accounts for the whole error.

## Fix
The PMOS pair of the dump buffer (XMB5, XMB6) is 8u/4u in two fingers instead of 16u/2u in four.
The area, and with it the offset spread, stays the same, and the higher source voltage bt2 gives
XMB6 0.19 V at fast_hot, code 20 and 0.32 V. The dump offset there falls to 5.7 mV at code 20 and
1.4 mV at code 28, and the figure to 12.5 and 3.4 ps (same deck and run as above).

The cost is at high vtune, where the higher bt2 leaves the pair's tail less headroom. Over the
lock range (0.32 to 0.72 V, codes 20 and 28, idle operating point) the worst dump offset moved as
below.

| Corner | Before (mV) | After (mV) |
|---|---|---|
| tt | +3.4 | +4.2 |
| slow | -2.5 | -3.3 |
| fast | +7.7 | +8.2 |
| fast_hot | +14.9 | +5.7 |
| slow_cold | -2.6 | -3.2 |
| slow_low_rc | -3.1 | -3.9 |
| fast_high_rc | +11.1 | +10.1 |

## Attempts
Each row gives the worst dump offset over the lock range at the idle operating point, and the
fast_hot figure at code 20 and 0.32 V from the same deck (schematic, working tree based on 64e49ea).

| Change | fast_hot figure | fast_hot (mV) | slow (mV) | fast (mV) |
|---|---|---|---|---|
| none | 33.1 ps | +14.9 | -2.5 | +7.7 |
| XMB9 8u/0.26u, bo1 lower | 8.2 ps | -4.1 | -5.0 | +5.0 |
| pair 8u/4u | 12.5 ps | +5.7 | -3.3 | +8.2 |
| pair 12u/3u and XMB9 10u/0.26u | 11.6 ps | +5.3 | -4.0 | +6.3 |

A narrower XMB9 lowers bo1 at every vtune, and at 0.85 V it left the NMOS pair 0.10 V at fast_hot
(-8.5 mV at code 28) and doubled the negative offset at slow, so the longer pair, which leaves bo1
where it was, was kept.

## Runs after the fix
Every figure below is schematic, on the pump of e953ece.

The detector deck at fast_hot with its three vtune values (`sim.crossings.detector_and_pump`, one run
without mismatch, 66 CPU s) gives 3.4, -0.9 and -1.6 ps at code 28 and 12.5, 2.6 and 3.2 ps at code
20 for 0.32, 0.6 and 0.72 V, against 10.5, -0.2, -0.3 and 32.7, 2.7, 4.4 ps in the crossings run of
c53aa94. `wide` was never raised.

With 20 mismatch samples (`signoff sim signoff/pll.toml pfd_cp --corner C`, which also counts the
filter's leakage) the worst case of each sample is 3.4 to 22.0 ps at tt, 5.5 to 25.9 ps at slow and
2.7 to 17.7 ps at fast, and `wide_in_lock` is 0 in all 60 samples. The clean-clone run of the pump
before gave 1.8 to 21.9, 6.0 to 21.8 and 1.1 to 17.5 ps. Slow sample 10 moved from 21.8 to 25.9 ps
(-26.5 ps at code 28 and 0.72 V), in line with the larger negative offset at high vtune above. The
three runs took 13 to 14 minutes each on two cores of a shared machine.

The pump's forced currents (`pump_currents.sp`, code 28) do not move, since the pair carries none of
them. The pump gain of the model (`pump_charge.sp`, code 28, vtune 0.55 V, 300 ps late and early,
free filter) falls from 0.922 to 0.902 at tt, 0.879 to 0.858 at slow and 0.958 to 0.947 at fast
(the same two runs on the cp of 64e49ea and on the working tree, 200 to 275 CPU s each).

The stability bench (`signoff sim signoff/pll.toml stability --corner C`) gives the dump buffer's loop
59.7, 53.4 and 58.3 degrees and 19.5, 23.4 and 15.1 dB at tt, slow and fast, the least being code 20
at 0.32 V at slow, and the replica loop 74.2, 74.5 and 69.4 degrees and 20.1, 20.7 and 18.9 dB. Both
meet the project's 45 degrees and 10 dB.

The loop bench at slow on 6c32499 (`signoff sim signoff/pll.toml loop --corner slow`, the bank's
schematic) locks both modes and meets every row it met before, except that the high mode's model
agreement, already listed, reads 22.8 % against the 21.2 % of the clean-clone run of 590bdb1 (bank
extracted). The clean-clone run of 0991486 gives 23.0 % with the bank extracted. The longer pair has
less transconductance, so the dump node probably lags vtune a little more while vtune moves, which is
the cause of that row's miss (the note on the high mode's model agreement at slow). The lag was not
measured on the new pair. The
crossings run of 6c32499 gives 12.5 ps at fast_hot (`doc/crossings.md`).
