# Filter bench stopped at fast_high_rc

## Seen
At the crossing fast_high_rc (ff, 1.26 V, -40 C, high R and C) the filter bench (`benches/pump_filter.sp`)
printed its figures and then a singular-matrix warning at the internal node of the second filter
resistor in the hold path (`n.xhold.xr2.nr1#i1`). The runner fails a run on that warning unless the
stepping after it completes.

## Cause
The warning came from the last operating point, the one with 28 uA forced into vint through the hold
switch. ngspice starts that search from zero, where every device on vint and vmid is cut off, so
the current source throws the node far off in the first Newton steps and the plain iteration breaks
down on the resistor chain that hangs from vint. Gmin stepping then found the point. The same
operating point with a nodeset at 0.63 V on vint, or without either of the two other filter copies
in the deck (which only changes the pivot order), gave no warning. No node floats and no resistor is
of zero value.

## Fix
The loaded point now comes from a DC sweep of the 28 uA source from 0, so it starts from the solved
idle point. The hold path reads 55.2 ohm at fast_high_rc and 88.9 ohm at tt, as before, and no run
of the bench at tt, slow, fast or any crossing logs a singular matrix (`pump.filter_figures` at each
corner, schematic, on 86b3e10).
