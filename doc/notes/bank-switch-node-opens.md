# First bank layout left switch nodes open

## Seen
The first LVS of `layout/bank.py` found 65 capacitor groups where the schematic has 13, and 125 nets where it has 48. After the first fix the p-side nodes of bits 1 to 4 still fell into 2, 3, 5 and 9 pieces, while the n side was whole.

## Cause
The Metal5 strap from each bottom plate to its track stopped 0.1 um short of the plate, so no unit reached its bit's node. The rows that put the middle diffusion on the n side ran their outer Metal2 exit from the left diffusion towards the p side only, which left the right outer diffusion of every such row unconnected.

## Fix
The straps now start inside the plates and the outer exit always spans both outer diffusions before it turns to its side. LVS matches every device and port. A metal connectivity check run on the script's own wire list (every drawn wire tagged with its net) found the second fault at once, and is worth running before Magic after any change to the rows.
