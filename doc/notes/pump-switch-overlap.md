# Pump steering switches broke before they made

## Seen
In the detector and pump transient at tt (vtune 0.6 V, code 28), the current into the filter showed a negative lobe at every turn-on and the net charge was about -12 fC per reference cycle, equal to 58 ps of static phase error. The node sn dipped 33 mV and sp rose 18 mV at each change-over.

## Cause
Both switch pairs were driven by complementary signals crossing at mid-supply. The NMOS switches need about 0.9 V on the gate and the PMOS switches about 0.3 V, so for a few tens of picoseconds both switches of a pair were off, the current source discharged (or charged) its own drain node, and the filter paid that charge back when the output switch closed. Slowing one edge of each driver fixed the overlap at 0.6 V but made the error depend on vtune, because the switch thresholds move with the source-node voltages.

## Fix
Each dump switch is now gated by a NAND (NMOS side) or NOR (PMOS side) of the input and its own output-switch gate, so on both edges the dump switch changes only after the output switch is on, or before it is off. All switch gates keep fast edges. The tt error moved to within +10 to -1 ps over vtune 0.35 to 0.85 V.
