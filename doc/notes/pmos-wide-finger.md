# Wide single-finger PMOS devices lose current in the PDK model

## Seen
The dump buffer's output device, a PMOS of w=64u l=0.26u, carried 9 uA at |Vgs| 0.6 V in an operating-point check at tt, where a 16u device of the same length carried 107 uA. Widths of 8, 16, 32 and 64 um gave 58, 107, 33 and 9 uA. A 24 um PMOS switch carried 83 uA where eight 3 um fingers carried 316 uA.

## Cause
The sg13_lv_pmos model falls off for a single finger wider than about 16 um. The same widths split into fingers behave normally.

## Fix
Every device wider than 8 um in the pump is split with ng= so that no finger exceeds 4 um, and new devices follow the same rule. This also took about 140 mV of drop out of the PMOS steering switches.
