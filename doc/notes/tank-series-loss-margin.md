# High-mode reach with all the coil loss in series

## Seen
`python3 -m model.tank` with Cc = 100 fF a side showed the high mode topping out at 7.83 GHz with coil Q 10, MIM 10 % up and all the coil loss in series. That is under the 7.84 GHz top of the high-mode target, against a required 3 % margin.

## Cause
With the secondary clamped the tank Q falls to about 2.2 when the loss is all in series, and at that Q the phase zero moves about 11 % below the lossless resonance. The flat split used by the coil models keeps half the loss in shunt, which a clamped secondary does not see, so its Q stays near 4.5.

## Fix
Cc was lowered to 60 fF a side and a 50 fF capacitor was placed across the secondary. Both raise the clamped mode relative to the open one, because Cc appears in full only in the clamped mode and the secondary's capacitance loads only the open mode. The bank unit was enlarged by 12 % to widen both ranges. With the model fitted to the oscillator bench at tt, it now holds at least 4.2 % margin on every target edge over Q 10 and 12, MIM plus and minus 10 % and both loss splits (`python3 -m model.tank`).
