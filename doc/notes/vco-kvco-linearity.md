# Oscillator gain not flat over the vtune window

## Seen
The calibration measures the oscillator gain as a secant, from the counts at vmid plus and minus 0.12 V. The bandwidth row holds for any lock point between the vtmon thresholds only if the local Kvco stays within 0.9 to 1.1 times that secant there. With the first core's single varactor section (gates at 0.83 vdd) it did so only in a narrow window. The table gives the window at the band nearest each mode's target, from vtune sweeps of 0.25 to 0.95 V in 0.05 V steps (`benches/osc.sp` through `sim.osc.osc_job`, schematic, Kvco as the central difference over 0.1 V).

| Corner | Mode, band | Secant (MHz/V) | Kvco over 0.3 to 0.9 V (MHz/V) | Window (V) |
|---|---|---|---|---|
| tt | low, 15 | 234 | 25 to 267 | 0.566 to 0.653 |
| tt | high, 18 | 381 | 60 to 435 | 0.554 to 0.657 |
| slow | low, 13 | 228 | 13 to 264 | 0.539 to 0.617 |
| slow | high, 15 | 488 | 20 to 570 | 0.552 to 0.616 |
| fast | low, 16 | 264 | 49 to 283 | 0.476 to 0.705 |
| fast | high, 19 | 373 | 134 to 402 | 0.413 to 0.705 |

## Cause
The sg13_lv_nmos varactor turns from depletion to inversion over about 0.25 V of gate-to-channel voltage (small-signal AC analysis of one device, tt). With the tank swing on its gate, one section's Kvco becomes a bell about 0.45 V wide at half height, centred near vtune = vgate - 0.5 V at every corner (sweeps above). A single bell stays within 10 % of its own secant over only about 0.1 V at tt and slow.

Sections at staggered gate levels add their bells, but no section can rest above vdd with an rppd ladder. The top section is therefore centred near vdd - 0.5 V (0.71 V at tt, 0.65 V at slow), only about 0.1 V above vmid, and Kvco falls beyond it whatever the sections below do. The upper end of the window sits near 0.6 vdd at tt and slow.

## Fix
The varactor is now four sections whose gates rest at vdd, 0.74, 0.49 and 0.26 of vdd (1.2, 0.89, 0.59 and 0.31 V at tt), with 4.2, 3.6, 3.8 and 5 um devices, each AC-coupled through a cap_cmim of about twice its capacitance. The spacing of 0.3 V is wider than the 0.2 V we first planned, because the bells are 0.45 V wide. At that spacing the ripple stays within about 8 %, and the two lowest sections, working on their subthreshold tails, hold Kvco up down to 0.3 V. The vtmon high threshold moved in from 0.71 to 0.57 of vdd (0.68 V at tt), and the low threshold stays at 0.29 of vdd.

The table gives the chosen sections at the band nearest each mode's target (same sweep as above). A window that starts at 0.30 V reaches the lowest vtune at which the central difference is taken. The last column is the worst Kvco over the secant between the new thresholds.

| Corner | Mode, band | Secant (MHz/V) | Window (V) | Thresholds (V) | Kvco over secant between them |
|---|---|---|---|---|---|
| tt | low, 12 | 172 | 0.30 to 0.727 | 0.353 and 0.682 | 0.967 to 1.051 |
| tt | high, 16 | 299 | 0.30 to 0.708 | 0.353 and 0.682 | 0.950 to 1.048 |
| slow | low, 10 | 174 | 0.30 to 0.675 | 0.335 and 0.648 | 0.962 to 1.081 |
| slow | high, 13 | 327 | 0.30 to 0.690 | 0.335 and 0.648 | 0.983 to 1.071 |
| fast | low, 14 | 172 | 0.30 to 0.815 | 0.371 and 0.716 | 0.917 to 1.081 |
| fast | high, 17 | 290 | 0.30 to 0.768 | 0.371 and 0.716 | 0.967 to 1.023 |

A slow ramp of vtune on vtmon alone switched the high comparator at 0.680, 0.646 and 0.713 V and the low one at 0.343, 0.325 and 0.359 V (tt, slow, fast, rising vtune, schematic), so the high threshold sits at least 28 mV inside the window at every corner and the low one above 0.32 V.

The oscillator rows still hold (`sim.osc.figures`, schematic). The band overlap at vtune 0.3 and 0.9 V fell with the span per band. At the bands above a band spans 92 to 101 MHz (low mode) and 163 to 174 MHz (high mode) from 0.3 to 0.9 V, which is 3.0 to 4.0 mean band steps, and 56 to 60 MHz and 100 to 105 MHz between the thresholds, which is 1.8 to 2.4 steps.

| Row | tt | slow | fast |
|---|---|---|---|
| Low-mode range (GHz) | 4.268 to 5.212 | 4.188 to 5.204 | 4.344 to 5.215 |
| High-mode range (GHz) | 6.921 to 8.707 | 6.706 to 8.664 | 7.072 to 8.674 |
| Band overlap, low / high (%) | 66.7 / 64.8 | 48.6 / 52.6 | 86.2 / 84.4 |
| Mode selection, low / high (dB) | 40 / 40 | 40 / 40 | 40 / 40 |
| Start-up in the wanted mode | yes | yes | yes |

Between the new thresholds the bands overlap less, and at the carry into bit 4 they do not overlap at the slow corner. The table gives the overlap of each measured pair with vtune at the thresholds instead of 0.3 and 0.9 V (`benches/osc.sp`, schematic). The step of bands 15 to 16 is about twice the mean step, so a target there can need vtune just outside the window at slow. About 10 % more varactor would just close it at slow, but it would put the high mode's secant near 360 MHz/V, which needs a pump code under the lowest accepted code of 20 (code 28 is planned for 250 MHz/V). The carry steps of the bank are the better place to fix it.

| Bands | tt, low / high (%) | slow, low / high (%) | fast, low / high (%) |
|---|---|---|---|
| 7 and 8 | 22.4 / 23.0 | 9.2 / 10.5 | 35.1 / 36.3 |
| 15 and 16 | 0.9 / 2.0 | -9.0 / -8.1 | 10.9 / 12.0 |
| 23 and 24 | 22.5 / 24.0 | 9.7 / 9.6 | 35.9 / 36.3 |

One oscillator run (`benches/osc.sp`, tt, band 16, vtune 0.6 V) took 9.3 s of CPU in the low mode and 8.4 s in the high mode with one section, and 11.6 s and 9.5 s with four.

## Attempts
Every attempt was swept as above (`benches/osc.sp`, schematic) at the first core's bands nearest the targets (tt 15 and 18, slow 13 and 15, fast 16 and 19). Widths are per side.

| Sections (gate levels, widths) | Result |
|---|---|
| Two, at vdd and 0.83 vdd, 5 um each | tt windows 0.522 to 0.758 V (low) and 0.504 to 0.746 V (high). The bells add to a hump centred near 0.63 V. |
| Three, at vdd, 0.81 and 0.71 vdd, 4, 4 and 3.6 um | Low-mode windows 0.426 to 0.691 V (tt), 0.380 to 0.650 V (slow) and 0.505 to 0.761 V (fast). The corners share only 0.40 to 0.57 of vdd, because fast puts every bell higher against vmid. |
| Four, 0.3 V apart, 3, 2.4, 2.7 and 3.5 um | Windows from 0.30 V to 0.738, 0.684 and 0.827 V (low; tt, slow, fast) and to 0.716, 0.700 and 0.790 V (high). The shape was right, but the secant was only 116 MHz/V in the low mode and a band spanned 65 MHz from 0.3 to 0.9 V, about two band steps. |
| Four, 0.3 V apart, 5, 3.1, 3.5 and 4.5 um | A heavier top section pushed the tt low-mode window's top to 0.760 V, but Kvco fell to 0.87 to 0.9 of the secant below 0.5 V. Windows 0.509 to 0.760 V (tt, low) and 0.588 to 0.671 V (fast, low). |
| Four, 0.3 V apart, 4.2, 3.6, 3.8 and 5 um | Chosen (see Fix). |
