# Bank bench read a negative Q on the extracted netlist

## Seen
The first `benches/bank_ac.sp` drove the primary and the secondary in one sweep. On the schematic it agreed with the earlier bank run (ratio 4.10 at tt), but on the extracted netlist it read a Q of -5.2 at code 0 and 4.8 GHz.

## Cause
The 1 A test current into the open secondary makes a huge voltage there, and the extracted wiring couples the secondary to vm and the gate nets, so part of its current reached the primary's sources. In the schematic the two sides meet only at the ideal supplies.

## Fix
The secondary's source has no AC drive while the primary is measured, and the mode switch's resistance comes from a sweep of its own with the primary's drive off. The extracted Q at code 0 then reads 106, and the schematic figures are unchanged.
