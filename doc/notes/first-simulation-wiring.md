# Wiring slips found at the first simulation

Three slips were caught by the first operating point of each block, all at tt.

| Block | Seen | Cause and fix |
|---|---|---|
| bias | 0.6 uA a branch, start-up device carrying all of it | The second multiplier device drained into an unused net. Its drain now goes to the PMOS diode. |
| vmid | Output at a rail | The input pair was connected for positive feedback through the inverting output stage. The inputs were swapped. |
| vtmon | `lo` never rose when vtune fell | The PMOS comparator's inputs were swapped, so `lo` flagged vtune above the threshold. |
