# Extracted bank misses its capacitance ratio

## Seen
The schematic bank gives a ratio of differential capacitance at code 31 over code 0 of 4.10 (tt), 4.32 (slow) and 3.85 (fast) at 4.8 GHz (`benches/bank_ac.sp`, `signoff sim signoff/bank.toml bank_ac --schematic`). The extracted layout gives 2.62, 2.74 and 2.49 (`signoff run signoff/bank.toml`), against the row's 3.0. Code 31 moves little (181 to 190 fF at tt), while code 0 rises from 44 to 73 fF.

| Netlist at tt | Code 0 (fF) | Code 31 (fF) | Ratio |
|---|---|---|---|
| schematic | 44.2 | 181.2 | 4.10 |
| extracted, devices only (every extracted capacitor removed) | 46.6 | 181.2 | 3.89 |
| extracted, no capacitor on a switch node | 51.6 | 186.3 | 3.61 |
| extracted, as drawn | 72.6 | 190.3 | 2.62 |

## Cause
With its switch open, a unit is its MIM in series with the capacitance of the switch node, so whatever the drawing adds on that node raises code 0 almost fully. Magic finds 0.85 fF per unit from each switch node of bits 3 and 4 to the substrate (bottom plate, the switch's diffusion strips and their short Metal2 exits), rising to 1.2, 1.8 and 3.4 fF per unit for bits 2, 1 and 0, which carry the tracks between their groups. It also finds 0.57 fF per unit between the p and n nodes of each bit, nearly all of it between the switch's own diffusion strips and their exits. The p and n sides read alike within 3 %. The schematic's code 0 (88 fF a side, 8 fF of it the estimated wiring, over 31 units of 11 fF) puts about 3.4 fF on each unit's switch node, so the drawing adds more than half as much again, and the ratio loses a third. Removing the coupling between the sides alone gives 2.95, removing that to the substrate alone gives 2.90.

## Attempts
1. Units interleaved one a row over 31 rows, each with its own plate and a Metal4 track a bit and side down the array: 2.60 at tt.
2. Each bit in two equal groups about bit 0 in the centre row, the units of a group on one shared bottom plate, tracks only between groups: 2.62.
3. The plates moved next to the switches and the tracks outside them, which shortens each unit's Metal2 exit from about 6 um to 3 um: 2.62.

What-if runs on the extracted netlist of attempt 3, with device sizes scaled in the netlist and the wiring left as drawn, show where a fix lies. A switch of 0.75 or 0.5 of today's width gives 2.80 or 3.01 at tt, with Q at code 31 and 4.8 GHz down from 29.9 to 23.0 or 15.6. Units of 1.3 or 1.5 times today's MIM area give 3.10 or 3.42 at tt and 2.93 or 3.23 at fast, with code 31 at 242 or 277 fF at tt instead of 190 fF, which changes the tank's band plan.

## Fix
The drawing was made again for RF, with the schematic's steps scaled to weight
(`doc/notes/bank-even-steps.md`). Every unit group has its own switch nodes, which stay inside the
group's rows: the switch's staggered contacts rise straight to the group's shared Metal5 bottom plate,
and the group's rest head lies beside that plate. Gate lines pass every unit alike on Metal2 under the p
plates, and the column beside the array carries only DC lines. The two top-plate buses were moved
apart (3.6 um from the switch's centre to the MIM), which lowers their coupling through the nodes. The
unit grew from 2.71 to 2.85 um a side, which raises code 31 by 10 %. A 3.0 um unit gave more ratio, but
put the high mode at code 31 too low for a clean start at slow (`doc/notes/bank-high-mode-startup.md`).

`make bank` on this revision (extracted, capacitance only):

| Figure | tt | slow | fast |
|---|---|---|---|
| Capacitance ratio, code 31 over 0, 4.8 GHz | 3.351 | 3.533 | 3.153 |
| Code 0 / code 31 (fF) | 62.6 / 209.9 | 64.7 / 228.7 | 60.5 / 190.7 |
| Largest / smallest step over the mean step | 1.066 / 0.966 | 1.063 / 0.969 | 1.069 / 0.964 |

The ratio row is met at every corner, 5 % over its limit at fast.
