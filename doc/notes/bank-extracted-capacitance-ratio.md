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

## Attempts 4 to 6, drawn but not in this revision
Three more units were drawn with a copy of this revision's layout script and signed off with
`signoff run signoff/bank.toml` (extracted, capacitance only). They are kept on the repository's
branch `bank-unit-6`, because the loop of this revision simulates the bank's schematic, and the
schematic of the new unit steps 16 % further than the old one.

| Attempt | Change | Ratio tt / slow / fast | Code 0 / 31 at tt (fF) | Step at tt (fF) | Q, code 0 / 31, 4.8 GHz, tt |
|---|---|---|---|---|---|
| 3, this revision |  | 2.62 / 2.74 / 2.49 | 72.6 / 190.3 | 117.7 | 106 / 29.9 |
| 4 | rest resistors of rhigh, 17.5 um, instead of rppd, 100 um. The switch's middle diffusion contacted over its upper half only and the outer ones over their lower half | 3.05 / 3.19 / 2.89 | 62.5 / 190.3 | 127.8 | 100 / 29.9 |
| 5 | as 4, with the MIM 2.80 um square instead of 2.71 um | 3.17 / 3.32 / 3.00 | 63.9 / 202.3 | 138.4 | 97 / 28.0 |
| 6 | as 5, with the MIM 2.84 um square | 3.23 / 3.38 / 3.05 | 64.4 / 207.7 | 143.3 | 96 / 27.3 |

The staggered contacts cut the coupling between the sides from 0.57 to 0.15 fF a unit, and the
shorter rest resistors take 3.8 fF off code 0, since the kit's rppd model puts about 4.8 fF at each
end of a 100 um resistor. Attempt 6 meets the row at every corner. Its schematic gives 5.05, 5.32 and
4.74 with a step of 159.0 fF, 16 % above the old unit's, where the extracted step is 4.6 % above it.

## Still open
Attempt 6 cannot enter the loop on its own. On the schematic its larger step would take the
band overlap at slow from 47.8 % to about 27 %, under the 30 % row. On the extraction, the loop's own
target, two more faults show. The extracted secondary pulls the low mode down by 7 % at code 0 (4.89
against 5.26 GHz in `tank_z.sp` at tt, after the mode switch was redrawn with its contacts under its own
buses), so the tank must be fitted again. And the carries are far from binary: the step from code 7 to
8 is 2.32 times the mean step and 15 to 16 is 1.61, because the 12 to 16 fF between neighbouring node
tracks of one side make each bit's step depend on the code. The blocks bench ran once at tt on the extracted
bank of attempt 6, before its mode switch was redrawn, and stopped in the fit's band runs, where `osc.sp` found fewer than six edges
near 4.0 GHz. Before it stopped it measured the low band at 3.961 to 4.707 GHz, under the range row.
