# Output buffer short of swing at the slow corner

## Seen
After the divider loads went up to about 650 ohm, the high-mode swing at the serializer load fell to 419 mVppd at the slow corner (chain testbench `benches/div2.sp`, 7.68 GHz input), against the specification's 400 mVppd.

## Cause
The divider output common mode was 0.81 V at the slow corner, so the pre-amplifier's tail sat at 0.15 V and left saturation. The pre-amplifier then swung only 0.22 V per side, too little to switch the output pair, and the output stage ran as a linear amplifier whose swing followed the divider's.

## Fix
The divider loads went back to about 600 ohm. The tail mirrors were made half as dense (2 um reference, 44 um and 112 um tails), the pre-amplifier pair went from 8 to 12 um and its current from 0.8 to 1.1 mA. The slow-corner swing is now about 510 mVppd in a 6 ns run.
