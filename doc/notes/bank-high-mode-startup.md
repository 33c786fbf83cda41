# High-mode start-up at code 31 with the drawn bank

## Seen
In trial runs of the oscillator benches at slow with the bank's extraction in place of its schematic,
made while the bank was drawn and before the changes below, the high mode at code 31 settled under the
0.2 V of differential swing that `sim.osc` takes as started, and the low mode's top at code 0, vtune
0.9 V, fell under the 4.90 GHz that the range row needs.

## Cause
The capacitance ratio row asks for a bank whose code 31 is well over three times code 0, so at code 31
the bank holds about half of the high mode's tank capacitance, and its closed switches' resistance
costs the high mode much of its Q there. In the high mode the clamped secondary carries a large current,
so the mode switch (then 2.9 ohm at slow) and the drawn path to it count as much as the secondary coil's
own loss. The extraction also adds about 17 fF (differential) on the primary at code 0 and 18 to 24 fF across
and to ground on the secondary, all of which pull the low mode down.

## Fix
- The mode switch is 450 um in 150 fingers (was 300 um, 100 fingers): 2.0 ohm at slow, and its drawn
  path is 0.26 ohm a side on average (`doc/notes/bank-path-resistance.md`).
- The 50 fF capacitor across the secondary is gone. The drawn mode switch and its buses put about 24 fF
  there, and the secondary's capacitance loads only the open (low) mode.
- The fixed 12 fF capacitor across the primary in `vco_core` is gone, which lifts both modes.
- The unit is 2.85 um a side rather than the 3.0 um that would give the ratio row more margin, because
  the high mode at code 31 moves down with every femtofarad of the bank's top.

The `blocks` bench on this revision gives the figures in the README (Results). The low mode's top now
stands about 1 % over 4.90 GHz at the fast corner, so the band plan has little margin at that edge. The
target lies near code 4 in the low mode and near code 15 in the high mode, because the ratio row makes
the bank span more than the targets need, and moving the plan up would put the high mode's top past
what the dividers are checked at.
