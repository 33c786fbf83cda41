# Beta multiplier in weak inversion, kept out of the netlist

This design was made on a copy of `analog/bias.spice` and is not in the netlist. Where the note says
"now", it means that copy. With it, `signoff sim signoff/pll.toml pfd_cp --corner slow` gave a
static phase error of 43.2 ps in slow sample 1 and 31.3 ps in slow sample 17 against the 30 ps row,
where the same samples gave 15.3 and 11.5 ps with the old bias block (clean-clone run of d076afa).
Every one of the 20 samples moved. The added devices likely change the mismatch draw of every device
after them, which was not checked. The row stays listed until the pump's static error holds with this
block. The stability, blocks (tt) and loop (slow, schematic bank) benches passed with it, apart from
the listed model agreement row.

## Seen
The beta multiplier's positive loop gain was 0.52 to 0.54 at DC, so the stability bench read 5.31 dB
(slow) to 5.76 dB (fast) against the project's 10 dB. XMN1 carried 10 uA at 2 by 1 um in moderate
inversion, with XMN2 four times wider.

## Cause
Opened at the gate of XMN2, the loop gain at DC is

T = (M gm2 / gm1) / (1 + gms2 R)

where gms2 is the source transconductance of XMN2, R is the resistor in its source and M is the
mirror ratio from XMP2 to XMP1. In weak inversion, with the bulk of XMN2 at vss, gms2 R equals
I2 R / VT, which is ln(K M) for a width ratio K, and M gm2 / gm1 is 1, so T = 1 / (1 + ln(K M)).
In strong inversion T never falls under one half, and the old multiplier sat between the two. A
ratio K M of about 13 reaches 11 dB in weak inversion, and the rest is getting both devices there.

## Fix
The multiplier now runs at 5 uA a branch. XMN1 is 32 by 1 um and XMN2 is 24 of them (K = 24, M = 1),
which gives 0.239 (12.4 dB) by the equation. Both use 2 um fingers, because the kit's
sg13_lv_nmos carries more current per um in wider fingers (0.33, 0.41, 0.56 and 0.79 uA/um for
fingers of 2, 4, 8 and 16 um at 0.24 V gate and 0.6 V drain, from operating points of single
devices at tt), so the ratio holds only between like fingers. XMP1 and XMP2 became 2 by 1 um, the
same unit as the PMOS outputs, so each output unit still gives 5 uA.

The resistor is now 15 kohm of rppd in series with 5.6 kohm of rsil (`XRS`, `XRT`). A weak-inversion
current goes as VT over R, and VT rises by 71 % from the fast corner (-40 C) to the slow one
(125 C). The rsil share, whose temperature coefficient is 3100 ppm/K against 170 for rppd, sets how
much of that rise is taken back. Its length was chosen from the spread of the core's sink and the
divider references over the three corners (table below).

The core's sink and the reference amplifier's tail no longer copy XMN1. They copy a new diode, XMND
(2 by 1 um, as XMN1 was), fed with 10 uA by XMPN from `gp`. A weak-inversion copy of XMN1 at the
core's drain voltage carries about 30 % over its ratio, because the drain lowers the threshold and
the current follows exponentially (attempt 1 below). XMEG holds the new node at vss while the block
is off.

XMS2, which turns the start-up's kick off, is now a copy of XMN1 and can sink about 5 uA once the
multiplier runs, against under 1 uA from the pull-up XMS1. With the old 2 by 0.5 um device at the
new, lower gate voltage, the kick stayed at 0.62 to 0.91 V after the supply ramp and the core's sink
took 115 uA at tt, 85 at slow, 161 at fast and 91 at slow_cold.

## Figures

Stability, from `CORNER=tt python3 -m sim.stability --only bias_beta bias_reference` (then slow and
fast), schematic. Before is 651770e, after is the work tree after 651770e. Both modes read the same
to 0.01 dB, and each figure is the worse mode.

| Corner | Beta gain margin, before (dB) | After (dB) | Beta kick decay per 50 ns, before | After | Reference phase margin, before / after (deg) | Reference gain margin, before / after (dB) |
|---|---|---|---|---|---|---|
| tt | 5.57 | 12.74 | 0.15 | 0.40 | 64.6 / 64.4 | 34.4 / 34.2 |
| slow | 5.31 | 12.77 | 0.18 | 0.45 | 70.7 / 71.3 | 35.5 / 36.2 |
| fast | 5.76 | 12.76 | 0.12 | 0.35 | 58.3 / 57.8 | 32.6 / 32.1 |

The loop's measured gain of 0.230 is a little under the equation's 0.239, since XRS and XRT drop
0.103 V at tt against VT ln 24 = 82 mV. The higher drain voltage of XMN2 lowers its threshold and
adds to the drop. The kick now decays more slowly because `gn` carries about 830 um of gate width.

Output currents at the end of the supply ramp of `benches/bias_start.sp`, run through `sim.spice.run`
with `CORNER` set and `mode` 0 and 1, schematic, before (651770e) and after (work tree after 651770e).
The buffer's figures equal divider B's in every run. The spread is the largest less the smallest of
tt, slow and fast.

| Output (uA) | tt before / after | slow before / after | fast before / after | Spread before / after | slow_cold before / after |
|---|---|---|---|---|---|
| Core sink | 53.52 / 54.75 | 58.75 / 54.33 | 54.47 / 57.22 | 5.23 / 2.89 | 33.27 / 37.82 |
| Divider A, low | 21.10 / 20.72 | 24.25 / 21.46 | 20.49 / 20.51 | 3.77 / 0.95 | 13.33 / 14.74 |
| Divider A, high | 51.99 / 51.05 | 59.50 / 52.73 | 50.53 / 50.59 | 8.97 / 2.14 | 32.68 / 36.11 |
| Divider B and buffer, low | 26.36 / 25.88 | 30.29 / 26.80 | 25.59 / 25.62 | 4.69 / 1.17 | 16.65 / 18.41 |
| Divider B and buffer, high | 52.13 / 51.18 | 59.73 / 52.91 | 50.65 / 50.72 | 9.08 / 2.19 | 32.80 / 36.25 |
| Converter, low | 31.61 / 31.04 | 36.31 / 32.13 | 30.70 / 30.73 | 5.62 / 1.40 | 19.97 / 22.08 |
| Converter, high | 52.25 / 51.30 | 59.92 / 53.06 | 50.76 / 50.83 | 9.16 / 2.23 | 32.91 / 36.37 |
| Pump reference, either mode | 28.98 / 28.99 | 24.71 / 24.68 | 33.99 / 34.00 | 9.28 / 9.32 | 25.20 / 25.22 |

At tt the core's sink is 2.3 % over its old value and the PMOS outputs 1.8 % under it. The core's
sink over divider A's high-mode current rose from 1.029 to 1.072 at tt, most likely because the 2 um
output units now match XMP2, where they stood beside a 4 um finger before. The resistor was set
between the two.

The pump reference is set by vdd/2 over rppd and moves by under 0.1 % at each corner. Its spread
widened by 0.04 uA, because the amplifier's tail, a copy of the same diode as the core's sink, now
takes about 10.9 uA at slow where it took about 11.7. A tail of 20 uA (XMT twice) narrowed the spread
to 9.21 uA but cut the reference amplifier's phase margin at fast to 50.2 degrees and its gain margin
to 25.5 dB, so the tail stayed at 10 uA.

The crossings, for information, in the high mode (core sink and divider A, uA, before / after):
fast_hot 83.8 / 74.9 and 84.1 / 71.0, slow_low_rc 75.3 / 66.5 and 77.5 / 65.6, fast_high_rc 43.1 /
47.2 and 38.9 / 40.7.

Start-up, from the same deck with the kick node measured, and from a copy whose enable is held at 0
until 2 us and raised in 10 ns (run to 6 us, currents averaged over 5.5 to 6 us). Neither copy is
kept in the repository. The kick is `kick` in the bias block, and the start is the time to 90 % of
divider A's current.

| Corner | Ramp, start (us) | Ramp, kick peak / end (V) | Enable raised, start after enable (us) | Enable raised, kick peak / end (V) | Kick under half its peak, after enable (ns) |
|---|---|---|---|---|---|
| tt | 0.72 | 0.47 / 0.015 | 0.11 to 0.13 | 0.87 / 0.015 | 28 |
| slow | 0.72 to 0.75 | 0.012 / 0.011 | 0.21 to 0.22 | 0.72 / 0.011 | 40 |
| fast | 0.64 | 0.52 / 0.021 | 0.02 to 0.03 | 0.91 / 0.021 | 21 |
| slow_cold | 0.81 | 0.71 / 0.020 | 0.03 | 1.01 / 0.020 | 35 |
| fast_hot | 0.66 to 0.70 | 0.009 / 0.009 | 0.20 to 0.21 | 0.41 / 0.009 | 35 to 36 |
| slow_low_rc | 0.74 to 0.79 | 0.012 / 0.009 | 0.20 to 0.21 | 0.72 / 0.009 | 40 |
| fast_high_rc | 0.63 | 0.52 / 0.030 | 0.02 | 0.91 / 0.030 | 21 |

The ranges cover both modes. At the hot corners the multiplier comes up during the supply ramp before
the kick rises. From the enable the kick fires at every corner and falls within 40 ns, and the
currents at the end equal those of the ramp to every printed digit. With the enable low the core's
sink leaks 0.36 uA at fast_hot and under 0.05 uA elsewhere.

## Attempts

1. XMN1 of 16 um in one finger, K of 16 and 14 kohm, with XMNC and XMT still copies of XMN1. At tt
   the core took 48.1 uA while the PMOS outputs showed a branch of 7.5 uA, 6.4 times it against the
   ratio's 5 (6.2 at slow, 6.9 at fast). That is the drain's exponential pull on a weak-inversion
   copy, and it led to the sink branch.
2. The same multiplier with the sink branch, at 10 uA a branch with XRS set again, read 10.48 dB at
   tt on the stability bench. Its sizes had come from a copy of the multiplier with XMN2 as one
   256 um finger, which carries 2.5 times the current of sixteen 16 um fingers, so the copy read
   about 2 dB too much. Fingers of 2 um and half the branch current gave the design above.
3. More rsil (8.4 kohm with 13 kohm of rppd) left the divider references within 2 % over the corners,
   but the core's sink then spread from 50.7 to 56.5 uA (11.5 %, against 9.8 % before), because the
   sink branch's copies gain at fast. Less (3.5 kohm with 16.9 kohm) held the sink within 2.2 % and
   let divider A spread 10.1 % in the high mode. The 5.6 kohm in the file holds both near 5 %.
4. A mirror ratio M of 2 with XMN1 at twice the current read 1 dB less than M of 1 on a bare copy of
   the multiplier at tt, because XMN1 moved toward moderate inversion. M stayed at 1.

Besides the runs named at the top of this note, the noise bench and the crossings have not been run
with this block.

## Netlist of the copy

The lines that differ from `analog/bias.spice`, from the work tree after 651770e:

```
* beta multiplier, 5 uA a branch
XMN1 gn gn vss vss sg13_lv_nmos w=32u l=1u ng=16 $ weak inversion at 5 uA, 2 um fingers as XMN2
XMN2 gp gn src vss sg13_lv_nmos w=32u l=1u ng=16 m=24 $ loop gain about 0.23 at DC
XRS src rt vss rppd w=1u l=57u b=0 $ about 15 kohm
XRT rt vss vss rsil w=0.5u l=400u b=0 $ about 5.6 kohm, offsets the thermal voltage's rise
XMP1 gn gp vdd vdd sg13_lv_pmos w=2u l=1u $ 1:1 mirror
XMP2 gp gp vdd vdd sg13_lv_pmos w=2u l=1u
XMS2 kick gn vss vss sg13_lv_nmos w=32u l=1u ng=16 $ copy of XMN1, 5 uA against XMS1
* sink branch, 10 uA into a diode in moderate inversion
* The NMOS outputs copy XMND, not XMN1. A copy of XMN1 at the core's drain voltage carries about
* 30 % over its ratio, because the drain's pull on the threshold acts exponentially in weak inversion.
XMPN gsink gp vdd vdd sg13_lv_pmos w=2u l=1u m=2 $ 10 uA
XMND gsink gsink vss vss sg13_lv_nmos w=2u l=1u
XMEG gsink enb vss vss sg13_lv_nmos w=1u l=0.13u

XMNC ib_core gsink vss vss sg13_lv_nmos w=2u l=1u m=5 $ 5x XMND, 50 uA sink
* divider, converter and buffer references, 50 uA each in the high mode, 5 uA units of XMP2
XMPA ib_diva gp vdd vdd sg13_lv_pmos w=2u l=1u m=4
XMT ot gsink vss vss sg13_lv_nmos w=2u l=1u $ 10 uA tail
```
