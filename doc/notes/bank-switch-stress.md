# Voltages across the mode switch and the bank switches

## Seen
`python3 -m sim.stress` runs the oscillator bench (`benches/osc.sp`, kicked on the primary) in both modes at codes 0 and 31 and vtune 0.3 and 0.9 V, and reads the mode switch and the bit 4 switch from 3 to 8 ns. The bulk of both is vss at 0 V. Figures are from the schematic of the bank before it was drawn again, with a pull-down on every switch node, one run at each corner. The drawn bank's figures are in the Fix section of Closed bank switch nodes held at ground.

| Figure (V) | tt | slow | fast |
|---|---|---|---|
| Largest secondary swing, low mode (peak, differential) | 0.645 | 0.572 | 0.740 |
| Open mode switch (low mode), largest gate-source or gate-drain | 1.075 | 0.996 | 1.168 |
| Mode switch, largest gate-source or gate-drain | 1.213 | 1.154 | 1.272 |
| Mode switch, largest junction forward bias | 0.028 | 0.025 | 0.028 |
| Mode switch, largest junction reverse bias | 1.063 | 0.986 | 1.154 |
| Bit 4 switch, largest gate-source or gate-drain | 1.228 | 1.179 | 1.279 |
| Bit 4 switch, largest junction forward bias | 0.064 | 0.062 | 0.060 |
| Bit 4 switch, largest junction reverse bias | 0.868 | 0.796 | 0.926 |
| Bit 4 switch, gate peak over its bulk | 1.253 | 1.178 | 1.326 |

At fast the open mode switch's drain swings from 0.41 to 1.15 V against its grounded gate. The larger oxide figures come from the closed switches, whose gates sit at the supply while their channels swing a few tens of millivolts about ground. No junction comes near conduction. The largest forward bias is a closed switch's node dipping 60 mV under ground.

## Note
At fast the closed bit 4 switch's gate rises 66 mV over the 1.26 V supply (high mode, code 31), so it stands 1.326 V above the bulk. Its channel is inverted then, and the oxide sees the gate-source and gate-drain voltages of 1.279 V, under 1.32 V. A rule on the gate-to-bulk voltage would fail there by 6 mV.
