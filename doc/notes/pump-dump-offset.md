# Pump dump node off vtune

## Seen
The detector and pump deck (`benches/pfd_cp.sp`, tt, no mismatch) gave a static phase error of 76 ps at vtune 0.85 V and code 13, and 42 ps after the switch fix below. A DC sweep of the pump with both switches idle showed the dump node 8 to 21 mV under vtune above 0.6 V, and up to 113 mV off at the slow corner near 0.85 V.

## Cause
The source nodes of the up and down current sources (sp, sn) carry about 1 pF between them. Each pulse moves them from the dump voltage to vtune, so every millivolt of dump offset puts about 1 fC into the filter per cycle. The single-stage dump buffer had an output resistance near 10 kohm, and the pump's own up-down difference of a microampere or two flowing into the dump node was enough to pull it off. At high vtune the NMOS input pairs of both the dump buffer and the replica amplifier ran out of drain headroom, so their gain collapsed.

## Fix
The dump buffer became a two-stage amplifier (complementary input pairs into a PMOS common-source stage with Miller compensation), and both NMOS input pairs now sit behind matched NMOS source followers so they keep their headroom up to vtune 0.9 V at 1.14 V. The source units were halved in width (NMOS 2u/2u, PMOS 4u/2u) to cut the node capacitance. The dump offset is now within 10 mV from 0.35 to 0.85 V at every corner (largest at fast, 0.35 V) and the replica offset within 10 mV.
