# Divider by 5 reported as failing when its edge met the clock edge

## Seen
With the divider and buffer references at 27.5 uA in the low mode, the chain testbench (`benches/div2.sp`, slow corner, 4.8 GHz input, schematic) reported that the divider by 5 did not divide. Its feedback clock had exactly the right period. The rising feedback edges fell at 5.406, 9.576 and 13.743 ns, and the converter's rising edges at 5.409, 9.576 and 13.741 ns, so the check counted 6 and then 5 converter edges per feedback period.

## Cause
The divider by 5 clocks on the converter's falling edge, and at this corner its delay is almost exactly half a converter period. Each feedback edge therefore lands within a few picoseconds of a converter edge, on either side of it. The check counted whole clock edges between output edges, so a correct output read as a wrong ratio. The same race could fall on any stage whenever the bias or the corner moved a delay.

## Fix
The check now places each output edge on the clock's edge count by interpolation and requires the output edges to sit exactly the ratio apart, with their phase to the clock wandering by no more than a quarter of a clock period over the window. A divider that runs free at a ratio of 2.08 drifts past that within four output periods, and a missing or extra clock count moves the phase by a whole period, so both still fail. The same run now reads as dividing.
