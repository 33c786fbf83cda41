# Second divider stalls at the slow corner

## Seen
In the chain testbench (`benches/div2.sp`, 7.68 GHz and 8.5 GHz input, 0.4 V peak per side) the second `div2_cml` instance stopped dividing at the slow corner. Both of its outputs sat at the same level (about 0.87 V) while its clock gates swung 0.4 V peak to peak. The first instance and the typical and fast corners were fine.

## Cause
The clock of the second divider is the first divider's output through the coupling capacitors, so its gates swing far less than those of the first divider. With 6 um hold pairs and 500 ohm loads the regenerative gain of each latch at ss, 125 C and 1.14 V was too low to leave the balanced point, and the balanced state was stable. The output common mode also dropped far enough that the clock transistors went into triode at the top of the clock swing.

## Fix
The hold pairs were widened to 12 um (lower overdrive, more gain for the same current), the loads raised to about 600 ohm and the coupling capacitors raised to 250 fF, so that the second divider's gates see about 80 % of the first divider's output. The clock transistors went from 9x to 8x the reference to keep the pair of dividers near the power budget.

The crossing of slow transistors at 125 C with fast passives (low rppd) then failed the same way in the high mode: with 12 um hold pairs the second divider either stayed balanced or, after a large start offset, ran free near 5 GHz. The hold pairs went to 16 um, which fixed 7.68 GHz there. At 8.5 GHz the second divider still lost the clock once its gate bias had settled, so the clock transistors went back to 9x the reference (about 6 % more divider current at tt). It now divides at that crossing at 4.8, 7.68 and 8.5 GHz input.

Note that a simulated divider never leaves an exactly balanced start, so the testbench starts both dividers 50 mV off balance with `.ic`.
