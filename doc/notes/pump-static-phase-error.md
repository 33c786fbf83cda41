# Pump static phase error over vtune

## Seen
The detector and pump deck (`benches/pfd_cp.sp`) judges the static phase error, the input skew that would cancel the pump's net charge in one locked reference cycle, at codes 28 and 13 and vtune 0.35, 0.6 and 0.85 V (limit 30 ps, 20 mismatch samples, every corner). With the pump as it stands in `analog/cp.spice` it gives 41.6 ps at tt, 42.4 ps at slow and 40.0 ps at fast without mismatch (schematic, `signoff sim signoff/pll.toml pfd_cp --corner C --samples 0`), always worst at code 13 and 0.35 V. The error fell by about 48 ps from 0.35 to 0.85 V at code 13 and by half that at code 28.

## Cause
Two parts add up. A charge that moves with vtune comes from the dump buffer's systematic offset (dump 4.9 mV above vtune at 0.35 V and 5.5 mV below it at 0.85 V, tt) acting on the source drain nodes sp and sn, which each pulse moves from the dump voltage to vtune. With the dump node replaced by an ideal copy of vtune the code 13 errors became 23.4, 12.3 and 13.9 ps, so the offset accounts for most of the slope. The rest is a timing offset of about +10 ps common to both codes, which means the up switch conducts slightly longer than the down switch for the same input skew.

The offset is systematic. The second stage holds bo1 near 0.65 V, while the diode of the NMOS pair's mirror (ba1) sat at 0.81 to 0.96 V and that of the PMOS pair's mirror (bb1) at 0.27 to 0.42 V. Which mirror carries the signal depends on vtune, so the offset changed sign across the range.

## Attempts
Three changes were tried on a copy of the pump. Attempt 2 is the candidate. It is not yet in
`analog/cp.spice`, because the loop runs of both modes have to be repeated with it before it replaces the
pump that the loop was closed with.

In attempt 1 the dump buffer's mirror loads become long devices (XMB3 and XMB4 PMOS 8u/4u with ng=2, XMB7
and XMB8 NMOS 1u/8u). That brings both diode voltages towards bo1, raises the first-stage gain and leaves
under 1 mV of dc offset from 0.35 to 0.85 V at tt. Attempt 2 adds a narrower up-switch pull-down (XMU6
from 3 um to 2 um) and down-switch pull-down (XMD4 from 4 um to 3 um), which moves about 12 ps of pulse
width from up to down and centres the error over vtune. Attempt 3 makes every switch-drive device twice
as wide, to cut the timing spread from mismatch.

| attempt | change | tt | slow | fast |
|---|---|---|---|---|
| 1 | long mirror loads in the dump buffer | 32.3 ps | 26.2 ps | 32.6 ps |
| 2 | attempt 1 plus XMU6 2 um and XMD4 3 um | 21.3 ps | 8.4 ps | 23.9 ps |
| 3 | attempt 2 with every switch-drive device twice as wide | 30.2 ps | not run | not run |

Every figure is schematic, without mismatch, from `benches/pfd_cp.sp` run at one corner. Attempts 1 and 3
ran the same deck directly in ngspice, and attempt 2 ran `signoff sim signoff/pll.toml pfd_cp --corner
tt,slow,fast --samples 0`, each on a copy of the pump. Attempt 3 made the nominal figure worse, and the
worst mismatch sample moved just as far as before, so it was dropped.

## Still open
With mismatch, attempt 2 gives 23.2 to 30.3 ps over three samples at tt (`signoff sim signoff/pll.toml pfd_cp --corner tt --samples 3`). One sample misses the limit. The samples move the error by about +9 to -17 ps, almost the same number of picoseconds at both codes, so it is a timing offset and not a charge. In the worst sample the up-minus-down width at the switch gates changed by -10 ps, spread over the detector flip-flops (+4 ps), the output OR gates (-8 ps) and the switch drivers (-6 ps). The dump offset and the up-down current mismatch moved much less (under 2 mV and 0.3 %). Bringing the mismatch spread down needs larger cells in the detector's output path as well as in the drivers, or a trim of the up-down timing. The remaining slope from 0.35 to 0.85 V (about 25 ps at code 13) is still there even with an ideal dump node, so it comes from the switches at low vtune, where the up switches have only about 0.15 V of overdrive.

The deck measures the first locked cycle after the operating point. In a longer run (tt, code 13) the second cycle gave 2 ps more at 0.35 V and 4 ps more at 0.85 V, so the figure is settled to within a few picoseconds.
