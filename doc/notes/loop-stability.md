# Stability of the loops inside the blocks

Five feedback loops sit inside the analog blocks, and the `stability` bench of `signoff/pll.toml`
(`python3 -m sim.stability`) reads the margins of each at every corner. Each loop is opened at one
node by a 0 V source in a copy of its block that `sim.stability` makes from the netlist the run is
given, so the operating point and the loading on both sides stay those of the closed loop.

| Loop | Block and devices | Opened at | Kick into | Cases |
|---|---|---|---|---|
| `cp_replica` | pump, amplifier XMA1 to XMA8 with XLF1 and XLF3 driving `vbp`, replica leg XMRP, XMRPW, XMRN back to the amplifier | `vbp`, between the amplifier's output and the up sources' gates, so the Miller path XMRC, XMRZ stays on the load side | `vbp` | pump codes 20 and 63, vtune held at 0.32 and 0.72 V |
| `cp_dump` | pump, dump buffer XMB1 to XMB10 with XMBC, XMBR | `dump`, between the node and the inputs XMB5 and XLF2 | `dump` | as above |
| `vmid` | mid-supply follower, hold high, with the filter's C1 and R, the pump and vtmon behind it | `vmid`, at the gate of XM1 | `vint` (C1) | one |
| `bias_reference` | bias, amplifier XMT, XMA, XMB, XMLA, XMLB, XCC driving XMX | `vs`, at the gate of XMA | `vs` | both modes |
| `bias_beta` | bias, beta multiplier XMN1, XMN2, XRS, XMP1, XMP2 | `gn`, at the gate of XMN2 | `gn` | both modes |

The decks are `benches/stability_cp.sp`, `benches/stability_vmid.sp` and `benches/stability_bias.sp`.
The pump's benches hold vtune with a source and keep the pump idle, with the bias block and its
loads as in the loop. The bias bench loads the bias block with the pump on `iref` (code 20, vtune 0.6 V)
and the diodes of `benches/pump_charge.sp` on its other outputs. The pump codes 20 and 63 are the lowest and highest
that calibration may store, and 0.32 and 0.72 V span the vtmon window at every corner.

## Method

Each run makes two AC analyses from 1 Hz to 10 GHz. The first injects a voltage across the 0 V
source and gives Tv = -v(driver side) / v(load side). The second injects a current into the load
side and gives Ti = i(into the driver side) / i(into the load side). The loop gain is Middlebrook's
T = (Tv Ti - 1) / (Tv + Ti + 2), which holds for any loading on either side of the opening. A test
loop of E sources and RC in `tests/test_stability.py`, with a 1 kohm driver into a 1 kohm and 318 pF
load, reads three equal poles at 1 MHz from the two injections within 0.1 %, where Tv alone reads
2.5 times the loop gain at DC.

The phase is unwrapped from 1 Hz. A negative-feedback loop must start within 90 degrees of zero with
a gain above unity, or the reading fails. Its phase margin is the least over every unity crossing,
and its unity frequency is the one of the case with the least margin. The gain margin is the least
loss over every crossing of an odd multiple of 180 degrees.

The beta multiplier is positive feedback. Its loop gain starts at 180 degrees and must stay under
unity at every frequency, or the reading fails. It has no unity crossing, so no phase margin is
defined, and the bench prints none for it. Its gain margin is the loss at DC, where the phase gives
positive feedback, together with any later crossing, and `bias_beta_below_unity_db` gives how far the
largest loop gain at any frequency stays under unity. That row stands in for the phase margin row.

After the AC runs, a 1 ns current pulse into the loop's slow node kicks the closed loop (15 fC for
the pump's loops, 200 fC into C1 for vmid, 1 fC for the bias block). The envelope is the largest
departure from the value before the kick over each window, and the figure is the largest ratio of a
window's envelope to the one before, taken while the earlier window holds more than 1 % of the
first. A window is 50 ns, or one cycle at the case's unity frequency where that is longer, so that
every window holds a whole cycle of a slow ring, and a longer window's ratio is scaled to 50 ns. A
growing oscillation reads above 1, and a loop that settles within the first window reads the small
ratio it reached there.

## Results

Every figure below is from the schematic, by `signoff sim signoff/pll.toml stability --corner tt`
(then slow and fast) on the work tree after 61641dc with the dump buffer's resistor at 16 kohm (below).
The unity frequency is the one of the case with the least phase margin. Both pump loops have their least
phase margin at code 20 and vtune 0.72 V at every corner.

| Loop | Corner | Unity (MHz) | Phase margin (deg) | Gain margin (dB) | Kick decay per 50 ns |
|---|---|---|---|---|---|
| `cp_replica` | tt | 3.90 | 74.2 | 20.0 | 0.31 |
| `cp_replica` | slow | 2.02 | 74.6 | 20.7 | 0.64 |
| `cp_replica` | fast | 6.94 | 69.4 | 18.8 | 0.19 |
| `cp_dump` | tt | 14.6 | 58.7 | 22.2 | 0.16 |
| `cp_dump` | slow | 7.96 | 58.0 | 26.5 | 0.27 |
| `cp_dump` | fast | 24.9 | 58.8 | 16.7 | 0.07 |
| `vmid` | tt | 3.18 | 58.4 | 65.8 | 0.42 |
| `vmid` | slow | 1.91 | 60.7 | 71.5 | 0.57 |
| `vmid` | fast | 5.08 | 56.1 | 64.2 | 0.28 |
| `bias_reference` | tt | 26.5 | 64.6 | 34.4 | 3e-5 |
| `bias_reference` | slow | 17.8 | 70.7 | 35.5 | 1e-4 |
| `bias_reference` | fast | 37.4 | 58.3 | 32.6 | 3e-5 |
| `bias_beta` | tt | none | none | 5.57 | 0.15 |
| `bias_beta` | slow | none | none | 5.31 | 0.18 |
| `bias_beta` | fast | none | none | 5.76 | 0.12 |

The rows ask for 45 degrees and 10 dB. The pump's loops, the follower and the bias block's reference
amplifier meet them at every corner, the amplifier with XCC at 30 um (Bias block, below, whose rows
come from `python3 -m sim.stability --only bias_reference` at each corner on the work tree after
e000b08). The beta multiplier misses its gain margin row at every corner and stands in
`signoff/pending`. The bench took
192, 213 and 181 CPU seconds at tt, slow and fast, on two ngspice processes.

Before 61641dc the replica loop had no compensation. The same bench on the pump of 2c2df1b, which
is the present pump with `tests/faults/pump_miller_removed.patch` applied and the dump buffer's
resistor at 2 kohm (`python3 -m sim.stability --only cp_replica`, with `--pump 24 0.5` for the last
three columns, schematic), gave:

| Corner | Least phase margin, codes 20 and 63 (deg) | Least gain margin (dB) | Kick decay per 50 ns | Code 24, 0.5 V, unity (MHz) | Phase margin (deg) | Gain margin (dB) |
|---|---|---|---|---|---|---|
| tt | -10.6 | -4.2 | 1.67 | 23.3 | 16.9 | 6.4 |
| slow | 33.6 | 12.6 | 0.48 | 17.9 | 13.8 | 4.9 |
| fast | -13.7 | -6.1 | 1.68 | 30.5 | 16.9 | 6.4 |

At code 20 and 0.72 V the uncompensated loop crosses unity at 30 MHz (tt) and 42 MHz (fast) with
negative margin, and the kick grows 1.7 times every 50 ns. The attempts that led to the
compensation are kept in the note "Pump replica loop rang".

## Dump buffer

### Seen
With its Miller capacitor of 0.6 pF and a 2 kohm zero resistor, the dump buffer had 29.5 degrees of
phase margin at tt, 34.9 at slow and 25.0 at fast, at code 20 and vtune 0.72 V, with gain margins of
19.6, 22.4 and 19.0 dB (`python3 -m sim.stability --only cp_dump` on the work tree with the pump of
61641dc, schematic).

### Cause
At vtune 0.72 V both input pairs work, and the loop crosses unity at 12 to 20 MHz. The current
mirrors that load the pairs are long devices (XMB7 and XMB8 are 6 by 16 um), whose poles sit near
that frequency, so the phase falls steadily from -90 to -155 degrees between 1 and 20 MHz without one
clear second pole. At 0.32 V only the PMOS pair works and the loop crosses unity at half the frequency.

### Fix
XMBR became 16 kohm (rppd 1 by 60.8 um), which moves the zero of the Miller path to about 17 MHz,
near the unity frequency, and leaves the operating point as it was. The capacitor stayed at 0.6 pF,
so the buffer keeps its bandwidth.

| XMBR, fast corner (kohm) | 2 | 4 | 6 | 8 | 10 | 12 | 16 |
|---|---|---|---|---|---|---|---|
| Least phase margin (deg) | 25.0 | 30.9 | 36.6 | 42.1 | 47.1 | 51.7 | 58.8 |
| Least gain margin (dB) | 19.0 | 29.7 | 25.9 | 23.2 | 21.1 | 19.4 | 16.7 |

At 12 kohm slow and tt gave 51.9 and 51.7 degrees. With 16 kohm the least phase margin is 58.0 to
58.8 degrees at every corner and the least gain margin 16.7 dB (fast, code 63, 0.72 V). The kick
decay fell from 0.35, 0.49 and 0.25 to 0.16, 0.27 and 0.07 per 50 ns at tt, slow and fast.

The resistor also changes how the dump node follows vtune over a train of pulses. The pump's pulse
gain that the model takes (`python3 -m sim.pump 28 0.55 300 --free`, the mean over the first ten
cycles) rose from 0.849 to 0.877 at slow, 0.898 to 0.922 at tt and 0.946 to 0.958 at fast. The
`pfd_cp`, `blocks` and `loop` benches have not been run again since.

## Bias block

With XCC at 10 um (150 fF at `pr`, its dominant pole) the reference amplifier crossed unity at 61 to
102 MHz with 34.6 to 40.4 degrees of phase margin and 20.0 to 21.9 dB of gain margin. On a copy of the
netlist, a larger XCC gave the following over the three corners, and analog/bias.spice now has 30 um. At 30 um the bias start-up bench (`benches/bias_start.sp`) gave
the same output currents to four digits at every corner and in both modes.

| Side of XCC's square (um) | 10 (as drawn) | 15 | 20 | 25 | 30 |
|---|---|---|---|---|---|
| Least phase margin over the corners (deg) | 34.6 | 40.0 | 46.2 | 52.5 | 58.3 |
| Least gain margin (dB) | 20.0 | 23.6 | 26.9 | 29.9 | 32.6 |

The beta multiplier's loop gain at DC is 0.52 to 0.54, and the bench reads 5.3 to 5.8 dB. That is the
loop's own DC gain, set by its operating point, and no compensation part moves it. In weak inversion
it is 1 / (1 + ln K) for a width ratio K, and in strong inversion it never falls under one half.
XMN1 carries 10 uA at 2 by 1 um, in moderate inversion. On copies at tt, with XRS set again for the
same branch current, K of 8 gave 6.8 dB and K of 16 gave 7.7 dB, and XMN1, XMN2, XMNC and XMT four
times wider with K of 16 gave 9.5 dB at tt and 9.3 dB at slow, with the core's current 33 % high at
fast. Eight times wider, the start-up's sense device XMS2 no longer turned the kick off and the core
took 110 uA. A 10 or 20 kohm resistor in the source of XMP1 gave 7.0 and 7.5 dB. None of these is
in analog/bias.spice. Reaching 10 dB takes a multiplier in weak inversion, whose current then goes
as the thermal voltage over the resistor. Every bias output would follow a new temperature law, so
the change belongs with a redesign of the bias block that is run through every bench again, and the
row stays listed with its best figure of 5.31 dB.

The benches have not been run on the extracted layout, since none of these blocks is drawn. The
vmid bench leaves out the oscillator's varactor load on vtune, which sits behind the filter's R, and
holds the pump idle, where calibration forces it by two units.
