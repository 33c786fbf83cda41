# Bank steps per code

## Seen
The band plan leaves a gap between bands 15 and 16 inside the vtmon window at slow (`window_overlap` in
`signoff/pending`), and the bank's own bench read only codes 0 and 31, so no figure showed how even the
steps are. `benches/bank_ac.sp` now sweeps all 32 codes in the low mode at 4.8 GHz, writes the
differential capacitance and Q of each code to `bank_ac.dat`, and prints the largest and smallest step
from one code to the next over the mean step (`step_max_ratio`, `step_min_ratio`) and the code that the
largest step goes to (`step_max_to`).

`make bank` (`signoff run signoff/bank.toml`, extracted, capacitance only) and
`signoff sim signoff/bank.toml bank_ac --schematic`, with this bench on the circuits and drawing of
commit d85b44c:

| Step over the mean step | Netlist | tt | slow | fast |
|---|---|---|---|---|
| Largest (into code) | schematic | 2.03 (16) | 1.96 (16) | 2.11 (16) |
| Smallest | schematic | 0.77 | 0.78 | 0.76 |
| Largest (into code) | extracted | 2.61 (8) | 2.53 (8) | 2.70 (8) |
| Smallest | extracted | 0.46 | 0.47 | 0.44 |

The steps into the carries at tt (code 4, 8, 12, 16, 20, 24, 28):

| Netlist | 4 | 8 | 12 | 16 | 20 | 24 | 28 |
|---|---|---|---|---|---|---|---|
| schematic | 1.31 | 1.66 | 1.31 | 2.03 | 1.31 | 1.66 | 1.31 |
| extracted | 1.96 | 2.61 | 0.88 | 2.14 | 1.84 | 1.19 | 0.88 |

## Cause
On the schematic each bit has one rest resistor and one pull-down on its switch node whatever its
weight, so a unit of bit 0 steps more capacitance per unit than one of bit 4, and every carry steps by
more than the mean. The drawing adds its node tracks, which couple an open node to a closed one, so on
the extraction the steps depend on the code as well.

## Fix
The schematic's steps now scale with weight (`doc/notes/bank-even-steps.md`), and the drawing keeps each
group's switch nodes inside the group's own rows, with only DC lines in the column. The tables above are
of the bank before that change. The README (Drawn bank) gives this revision's figures, whose largest step
is within 1.1 of the mean step on the extraction at every corner.
