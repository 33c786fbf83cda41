# First bank layout failed the kit's DRC

## Seen
The kit's deck found, in the first layout that passed LVS, contacts off poly at the ends of the mode switch's gate strap (Cnt.g), Metal1 under 0.09 um2 on the 0.3 um pull-downs (M1.d), Via1 spacing and enclosure on the mode switch's diffusion strips (V1.b, V1.c, V1.c1), and Metal3 notches where a via pad met a narrower channel track (M3.b).

## Cause
The gate strap started at the outer fingers' edges, while the contacts on those fingers stood 0.015 um beyond it. The drain pads of a 0.3 um device were cut to the active's height. The mode switch had two vias 0.4 um apart in a pad only 0.6 um tall. Pads were 0.39 um tall on 0.3 um tracks, so two pads close together on one track left a notch between them.

## Fix
The strap now runs 0.14 um past the outer fingers, the pull-down pads are 0.39 um tall and reach above the active, the mode switch's vias sit 0.42 um apart in 0.72 um pads, and the channel tracks are as wide as the pads. The deck then finds nothing.
