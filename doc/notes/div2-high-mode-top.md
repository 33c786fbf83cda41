# First divider ran free at the top of the high mode

## Seen
The oscillator reaches 8.917 GHz at the typical corner and 8.874 GHz at the slow and fast corners in the high mode, and the chain testbench now runs every mode at its measured top plus 5 %. With 16 um hold pairs and the references from the bias block (`benches/div2.sp`, schematic), divider A divided at 9.363 GHz (typical) and 9.318 GHz (fast), but at the slow corner it divided only up to 8.910 GHz (`python3 -m sim.dividers highest hi`, a bisection to within 50 MHz). At 9.318 GHz, on an ideal 50 uA reference, its output periods wandered between 2.3 and 3.0 input periods.

## Cause
Divider A's slave latch drives divider B's coupling capacitors, the buffer's pre-amplifier and its own 16 um hold pair through about 600 ohm, and at ss and 125 C it cannot settle in the shorter half period. Its reference does not help. With ideal references of 25 to 100 uA in the same testbench at 9.318 GHz (slow), divider A never divided by 2, and at 100 uA it locked to a third of the input instead.

## Attempts
All at the slow corner, 9.318 GHz input, with ideal references.

| Change | Divider A | Divider B |
|---|---|---|
| Loads from about 600 to 490 ohm | divides, 0.33 Vppd out | stops at 50 uA |
| Hold pairs from 16 to 12 um | divides, 0.45 Vppd out | runs free at 50 and 80 uA, divides at 29 and 40 uA |

## Fix
Divider A is now its own subcircuit, `div2_cml_a`, the same as `div2_cml` but with 12 um hold pairs, and keeps its 0.45 Vppd output at 9.3 GHz. Divider B keeps `div2_cml` with 16 um hold pairs. We first tried the 12 um pairs in both dividers. Divider B then had to run at 30 uA in the high mode to stay out of free running, and at the crossing of slow transistors at 125 C with fast passives it stalled in the low mode, which the 16 um pairs had been chosen to prevent (see the note on the second divider's slow-corner stall). With its own 16 um pairs on 50 uA, divider B divides at that crossing at 4.8 GHz input and at the slow corner with 9.318 GHz input.

In the low mode divider A needs a 20 uA reference rather than 15 uA. On 15 uA its output at the slow corner's top (5.613 GHz input) was too small to switch divider B's gates and divider B stalled.

The chain now divides at each mode's top plus 5 % at every corner (`benches/div2.sp`, references from the bias block, schematic).

| Corner | Low mode input (GHz) | High mode input (GHz) |
|---|---|---|
| tt | 5.638 | 9.363 |
| slow | 5.613 | 9.318 |
| fast | 5.648 | 9.318 |

At the crossing of slow transistors at 125 C and 1.14 V with fast passives it divides at 4.8 and 5.613 GHz in the low mode and at 7.68 and 9.318 GHz in the high mode.
