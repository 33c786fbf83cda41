# Output buffer short of swing at slow and cold

## Seen
At the crossing of slow transistors with -40 C, 1.14 V and high R and C (`slow_cold`), the output buffer gave 274 mVppd in the low mode against the specification's 400 mVppd, and 452 mVppd in the high mode. Its reference read 16.4 uA in the low mode, where the typical corner gives 26.1 uA.

## Cause
The buffer's reference was a copy of the beta multiplier, whose current falls as R rises, while the swing is that current times rppd loads that rise with R. At `slow_cold` the two errors add up instead of cancelling.

## Fix
The buffer's reference is now copied from the pump's vdd/2 reference (gate `pr` in the bias block), by a 7 um leg in the low mode and a second switched 7 um leg in the high mode, about 25 and 50 uA at the typical corner. Its current then goes as 1/R, so current times load holds across the R corners. The dividers and the converter keep the beta multiplier.

A reference that only follows R left the slow and hot corner short, because the beta multiplier had given the buffer 30 uA there against 21.5 uA now. We therefore raised the pre-amplifier loads from about 420 to 550 ohm, so that the output pair steers its whole tail at slow, and the output loads from about 165 to 200 ohm. The buffer draws less current than before at the typical corner.

## Attempts
All runs are the blocks bench's divider chain (`div2.sp` through `sim.dividers`, each mode at its target) on the schematic, run outside signoff on the working tree based on commit 64e49ea. Figures are low / high mode in mVppd.

| Attempt | tt | slow | `slow_cold` | `slow_low_rc` |
|---|---|---|---|---|
| Before, beta multiplier | 460 / 768 | 489 / 656 | 274 / 452 | 526 / 765 |
| 1. Reference from `pr`, loads unchanged | 443 / 743 | not run | 383 / 601 | not run |
| 2. Also pre-amplifier loads 550 ohm | 493 / 776 | 391 / 541 | 422 / 625 | 393 / 622 |
| 3. Also output loads 200 ohm (kept) | 568 / 856 | 443 / 585 | 482 / 679 | 456 / 690 |

## Figures after the fix
Same runs as above. The signoff corners ran the blocks bench's whole divider part, with the tops that the oscillator bench measured in the clean-clone run of 590bdb1 (tt 4.998 / 8.532 GHz, slow 5.005 / 8.488, fast 4.965 / 8.489), since the tank has not changed since then. The crossings ran the two target runs only.

| Corner | Swing before (mVppd) | Swing after (mVppd) | Duty error before / after (%) | Buffer reference after (uA) |
|---|---|---|---|---|
| tt | 460 / 768 | 568 / 856 | 0.17 / 0.19 | 25.2 / 50.0 |
| slow | 489 / 656 | 443 / 585 | 0.37 / 0.40 | 21.5 / 42.5 |
| fast | 450 / 813 | 672 / 1078 | 0.07 / 0.08 | 29.6 / 58.7 |
| `slow_cold` | 274 / 452 | 482 / 679 | 0.24 / 0.31 | 21.8 / 43.0 |
| `fast_hot` | 664 / 990 | 541 / 822 | 0.13 / 0.13 | 26.4 / 52.3 |
| `slow_low_rc` | 526 / 765 | 456 / 690 | 0.15 / 0.16 | 26.1 / 51.5 |
| `fast_high_rc` | 414 / 668 | 644 / 918 | 0.25 / 0.29 | 24.4 / 48.5 |

Every stage divides at tt, slow and fast, at each target and at each top plus 5 % (8.959, 8.912 and 8.913 GHz in the high mode), and the divider by 5 or 8 leaves its start states, as before. The divider and converter references read the same as before to 0.01 uA.

The buffer's supply current at tt falls from 2.17 to 2.08 mA in the low mode and from 3.77 to 3.58 mA in the high mode, about 0.10 and 0.23 mW. The loop bench has not been run, so the loop's power rows are not measured on this design.

The bias block's reference amplifier now also drives the buffer legs' gates. Its phase margin goes from 64.6 to 66.1 degrees at tt, 70.7 to 71.8 at slow and 58.3 to 60.1 at fast, and its gain margin stays 33 dB or more (`stability` bench through `signoff sim`, schematic, before at tt on 64e49ea and at slow and fast by `sim.stability --only bias_reference` on 64e49ea). The pump reference reads 28.98 uA at tt in both modes as before, and the buffer's reference reaches 90 % in 0.91 us against 0.86 us (`bias_start.sp` at tt with the buffer's start added, run outside signoff).

The larger loads raise the buffer's own noise at the output. In `noise_outbuf.sp` at tt (input common mode 0.88 V, run outside signoff on both designs) the output noise from 10 kHz to 100 MHz goes from 77 to 102 uV rms in the low mode and from 128 to 174 uV rms in the high mode. The larger swing steepens the edges by about 23 % in the low mode and 11 % in the high mode, so the buffer's timing noise should grow by about 1.2 and 1.5 times in power. The noise bench, where the buffer gave 0.025 ps of the high mode's jitter, has not been run on this design.
