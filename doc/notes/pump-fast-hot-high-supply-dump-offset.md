# Pump dump offset at fast, 125 C and 1.26 V

## Seen
With fast transistors at 1.26 V and 125 C, a crossing of the supply and temperature ranges that no
mismatch run covered, the detector and pump wired as in `pll` (`benches/pfd_cp_settled.sp`, vtune at
0.29 of vdd, schematic) gave a static phase error of -18.9 ps at code 20 and -7.7 ps at code 28
without mismatch. Over 20 mismatch samples code 20 gave -33.0 to +2.2 ps, mean -18.2 ps, and two
samples missed the 30 ps row (`signoff sim signoff/pll.toml pfd_cp_settled --corner fast --at
temp=125 --samples 20`, on the pump of 5a287c4).

## Cause
The dump buffer. With the buffer replaced by an ideal source that holds the dump node at vtune, the
same deck gave +0.6 ps at code 20, and in the real run the dump node sat 9 to 18 mV above vtune over
a settled cycle, 11.9 mV on average, against 12.2 mV at the idle operating point. The offset is
static, not ripple: the cycle average and the operating point agree, and the figure moves by about
-1.6 ps a millivolt of dump offset at this corner.

At 0.365 V the buffer's NMOS pair is off, so the PMOS pair (XMB5, XMB6) carries the loop alone, and
two things unbalance it. bo1, the gate of the output device XMB9, sits a fixed source-gate voltage
under vdd, so it rises with the supply, while the PMOS pair's tail node bt2 follows vtune. At 1.26 V
and 125 C that left XMB6 0.17 V from source to drain, at the edge of saturation, against 0.23 V at
1.14 V. And the pair's mirror load (XMB7, XMB8) had its diode at 0.35 V below bo1, so the output
side's drain sat far above the diode side's and sank more current. Both pull the dump node up.

Idle operating point, code 20 / code 28, at the low vtmon threshold of each corner (mV):

| Corner | Before | After |
|---|---|---|
| fast, 1.26 V, 125 C, 0.365 V | +12.2 / +5.1 | +3.4 / -0.9 |
| fast, 1.26 V, -40 C, 0.365 V | +6.6 / +5.6 | +3.1 / +2.0 |
| fast, 1.14 V, 125 C, 0.33 V | +4.7 / +1.0 | -0.6 / -3.4 |
| tt, 0.35 V | +3.4 / +2.7 | +0.2 / -0.6 |
| slow, 1.14 V, 125 C, 0.33 V | +0.7 / -0.5 | -2.7 / -4.0 |
| slow, 1.14 V, -40 C, 0.33 V | +1.9 / +1.3 | -0.7 / -1.3 |

## Fix
The PMOS pair's tail is two units instead of one and the pair 6u/6u instead of 8u/4u, which puts bt2
higher and gives XMB6 0.33 V at fast, 1.26 V, 125 C and 0.365 V. The mirror load is 3u/16u instead of
6u/16u, which lifts its diode to within 0.1 V of bo1 there. The Miller capacitor is 0.86 pF instead of
0.6 pF, because the doubled tail doubles the pair's transconductance: without it the buffer's phase
margin at slow fell to 44.8 degrees.

## Attempts
Idle operating point, code 20 at the low vtmon threshold (mV); only the last was kept.

| Change | fast 1.26 V 125 C | fast 1.26 V -40 C | slow 1.14 V 125 C | slow 1.14 V -40 C |
|---|---|---|---|---|
| pair 4u/8u | +4.9 | +10.5 | +0.6 | +3.9 |
| tail two units | +9.8 | +5.5 | -0.2 | +0.8 |
| XMB9 0.4 um long, bo1 lower | +4.1 | +5.7 | -0.6 | +1.4 |
| load 3u/16u, pair 6u/6u | +5.8 | +4.6 | -1.7 | +0.4 |
| tail two units, load 3u/16u, pair 6u/6u | +3.4 | +3.1 | -2.7 | -0.7 |

The longer pair alone raised the offset at cold (+10.5 mV at fast and -40 C). The shorter XMB9 left the
NMOS pair 0.12 V at fast, 1.14 V, 125 C and 0.9 V, where the offset reached -16.4 mV at code 28. The
load and pair change without the doubled tail kept the buffer's margins but left -9.0 ps at code 20
without mismatch at fast, 1.26 V and 125 C, against -5.2 ps with it.

## Runs after the fix
Every figure below is schematic, on the circuits of 58cedaa.

`signoff sim signoff/pll.toml pfd_cp_settled --samples 20` at fast and 125 C, and at slow and -40 C:

| Case | Before (5a287c4) | After |
|---|---|---|
| fast, 125 C, no mismatch, code 20 / 28 | -18.9 / -7.7 ps | -5.2 / -0.9 ps |
| fast, 125 C, code 20 over 20 samples, mean and sd | -19.0, 9.5 ps | -5.0, 9.5 ps |
| fast, 125 C, worst of both codes over 20 samples | 33.0 ps | 19.6 ps |
| slow, -40 C, worst of both codes over 20 samples | | 24.0 ps |

At slow and -40 C the clean-clone run of f31d8b7, whose pump was the one before, gave at most 20.6
ps over 37 samples; the dump offset there moved by -2.6 mV, worth a few picoseconds up.

`signoff sim signoff/pll.toml pfd_cp --samples 20` gives 2.7 to 16.3 ps at tt, 5.0 to 24.1 ps at
slow and 1.3 to 14.4 ps at fast, against 2.7 to 16.9, 2.3 to 20.5 and 2.2 to 15.1 ps on the pump of
99d6fb3, and `wide` never rises. The slow corner moved because its dump offset at low vtune moved
from +0.7 to -2.7 mV: its case at vtune 0.32 V and code 20 now has a mean of -8.6 ps.

The stability bench gives the dump buffer 64.9, 56.3 and 68.6 degrees and 19.3, 24.3 and 15.3 dB
at tt, slow and fast, against 59.7, 53.4 and 58.3 degrees for the same bench on 5a287c4; the replica loop is unchanged
(74.1, 74.4 and 69.4 degrees).

The `loop` bench at slow (bank extracted) locks both modes and meets every row it met before; the
high mode's model agreement, already listed, reads 20.24 % against 20.09 % in the clean-clone run
of f31d8b7.
