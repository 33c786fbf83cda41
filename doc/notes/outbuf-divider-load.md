# First divider loaded down by the output buffer

## Seen
With the output buffer's 40 um input pair tied straight to the first divider, the divider's output at 3.84 GHz swung only 0.28 V peak to peak per side (chain testbench `benches/div2.sp`, typical corner, 7.68 GHz input). The second divider, clocked from the same nodes, did not divide either, partly because the testbench then started it exactly balanced (see the note on the second divider's slow-corner stall).

## Cause
Each divider output carried an estimated 150 fF: the buffer's input pair with its Miller capacitance, the second divider's coupling path and the latch's own devices. With 400 ohm loads that is a 60 ps time constant against a 130 ps half period.

## Fix
The buffer got a pre-amplifier with an 8 um pair and 0.8 mA, which drives the 30 um output pair. The divider output now swings about 0.5 V per side (985 mVppd) in the high mode at the typical corner, in the same testbench.
