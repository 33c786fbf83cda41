# Detector inputs loaded unequally

## Seen
With ref and fb aligned at the detector pins (tt, vtune 0.6 V), dn rose about 25 ps before up in the detector and pump transient, a static phase error of about 25 ps from the detector alone.

## Cause
The reference pin drove its flip-flop clock, the clear logic of the wide flag and the clocks of the two flag flip-flops, while fb drove only its flip-flop. The slower reference edge clocked the up flip-flop late.

## Fix
Both pins now see the same load: a buf_2 into each detector flip-flop and a buf_1 for the flag logic on ref, with a matching buf_1 and wire load on fb. The up and down rising edges now follow the input skew within 2 ps.
