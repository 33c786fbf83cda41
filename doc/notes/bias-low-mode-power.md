# Low mode drew most of the high mode's power

## Seen
The first transistor loop drew 13.5 mW in the low mode and 15.7 mW in the high mode at the typical corner (the ten-cycle runs of `loop`, schematic), a ratio of 0.86 against the specification's stretch row of 0.60. The bias block had a mode input but did not use it, so both dividers, the converter and the output buffer ran on 50 uA references in both modes.

## Cause
The chain from divider A to the divider by 5 or 8 takes about 9 mA, most of the supply current in the low mode, where the oscillator's tail is only 1 mA. Two thirds of it is the output buffer and divider B, whose tails are plain mirrors of their reference. Divider A behaves differently. Its clock switches are AC-coupled to the tank and biased from the reference through 10 kohm, so the 0.4 V peak clock on each gate sets most of its current and the reference only moves the rest. In the chain testbench (`benches/div2.sp`, typical corner, low mode, 4.8 GHz, ideal references), divider A drew 2.62 mA on a 50 uA reference and still 1.73 mA on 15 uA.

## Fix
The bias block now switches part of each mirror with the mode. Every reference has a fixed leg and a high-mode leg whose drain goes through a PMOS switch, so the mirror keeps its source and gate in both modes. The core tail reference and the pump reference are unchanged.

| Reference | High mode (uA) | Low mode (uA) |
|---|---|---|
| divider A | 50 | 20 |
| divider B | 50 | 25 |
| converter | 50 | 30 |
| output buffer | 50 | 25 |

The low-mode values are about the lowest that keep the chain dividing and the output swing 10 % above its row at every corner. With ideal references in the same testbench at the slow corner, divider B stopped dividing at 20 uA, and divider A at 10 uA brought the output swing down to 413 mVppd. Divider A needs 20 uA rather than 15 uA for divider B's sake at the top of the low mode (see the note on the first divider at the top of the high mode). The chain testbench now takes its references from the bias block in the mode being run, as the loop does.

In the chain testbench with these references, at 0.4 V peak drive per side, the chain draws the following supply currents, references included.

| Corner | Low mode (mA) | High mode (mA) | Output swing, low / high (mVppd) |
|---|---|---|---|
| tt | 5.92 | 9.03 | 460 / 768 |
| slow | 5.56 | 8.42 | 489 / 656 |
| fast | 6.55 | 10.07 | 450 / 813 |

At the typical corner the same testbench with the former 50 uA references drew 9.27 mA in the low mode and 8.80 mA in the high mode. The low mode should therefore save about 4.0 mW and the high mode spend about 0.3 mW more, which would move the loop's 13.5 mW and 15.7 mW to about 9.5 mW and 16.0 mW, a ratio near 0.59. The loop's own power rows will give the measured figure. The bias block starts in 0.85 us in both modes (`benches/bias_start.sp`, typical corner), and the core and pump references read 53.5 uA and 29.0 uA in both modes, as before.
