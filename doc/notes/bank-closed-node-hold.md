# Closed bank switch nodes held at ground

## Seen
On the drawn bank the bit 4 switch saw 1.347 V across its oxide at fast, against the 1.32 V of the
`bank_switch_oxide` row, and its nodes dipped 0.118 V under ground (`signoff sim signoff/pll.toml
bank_stress --corner fast`, extracted bank, work tree after 61641dc). Every run at code 31 was over the
limit in both modes (1.343 V low, 1.347 V high), and each peak came within 0.2 ns of the start of the
judged window at 3 ns. The schematic bank with its pull-downs, before the bank was drawn again, read
1.279 V (Voltages across the mode switch and the bank switches, Seen).

## Cause
A closed switch node rests at ground only through its group's rhigh rest head and the rest line behind
it. A head of g segments is about 47 kohm times g on g units, so its time constant grows as the square
of g, from about 0.7 ns for a single unit to 40 ns for a group of eight. The primary's common mode falls
from 0.70 V at the operating point to a mean of 0.59 V as the oscillator starts, and the unit MIMs carry
that step onto the closed nodes. In the high-mode run at code 31 and vtune 0.9 V the mean of node
`xp4a` was -69 mV at 1 ns and still -64 mV at 7 ns, and the common mode at twice the carrier swung it
about 50 mV either side of that mean (-118 mV at its lowest). The gate sits at the supply, so the oxide
figure grew by the whole offset. The single unit of bit 0 (`xp0`) had settled to ground by 3 ns.

## Fix
Every unit now has a hold from its n node to vss, gated by its bit's `bb`, which conducts only while the
unit's switch is closed. The closed switch (about 170 ohm at tt) ties the p node to it. The hold is a
tongue of the switch's right n diffusion that runs down under the switch's own gate strap to a source
below the unit (w 0.15 um, and l 0.35 um from the strap's height). It adds no contact or metal to the
node. Its source goes on Metal1 to a vss column 2.6 um from the switch centre, which descends to the
channel's vss track. A unit's hold is about 7.5 kohm at tt (5.4 at fast, 12.5 at slow) and leaks 20 pA
when open (160 pA at slow). A group of eight therefore settles in about 0.3 ns, and an open node rests
0.6 mV under vm at slow. Every unit carries the same hold, and the steps still scale with weight.

We hold the n node alone. A hold on the p node would need a tongue of the middle diffusion, which the
two switch fingers already share, and Magic then gives each of the three devices half of that
diffusion's area. It counts the junction one and a half times, which cost 0.12 in ratio at fast
(attempt 3, against the same extraction with the tongue's area set by hand).

The figures below come from `signoff run signoff/bank.toml` (extracted, every corner) and `signoff sim
signoff/pll.toml bank_stress --corner fast` (extracted bank, other blocks schematic), after `make -B
build/bank/bank.gds build/bank/bank.spice`. Before is the work tree after 61641dc, and after is the same
tree with this change. Before's `bank_ac` figures are from `signoff sim signoff/bank.toml bank_ac`.

| Figure | Limit | Before | After |
|---|---|---|---|
| Bit 4 switch, largest gate-source or gate-drain (V), fast | 1.32 or less | 1.347 | 1.278 |
| Bit 4 switch, largest junction forward bias (V), fast | 0.3 or less | 0.118 | 0.048 |
| Mode switch, largest gate-source or gate-drain (V), fast | 1.32 or less | 1.271 | 1.271 |
| Mode switch, largest junction forward bias (V), fast | 0.3 or less | 0.021 | 0.021 |

| Figure, extracted | tt | slow | fast |
|---|---|---|---|
| Capacitance ratio, code 31 over 0, before | 3.351 | 3.533 | 3.153 |
| Same, after (limit 3.0 or more) | 3.333 | 3.515 | 3.135 |
| Code 0 / code 31 (fF), after | 62.7 / 209.1 | 64.8 / 227.9 | 60.6 / 189.9 |
| Largest / smallest step over the mean step, before | 1.066 / 0.966 | 1.063 / 0.969 | 1.069 / 0.964 |
| Same, after | 1.063 / 0.966 | 1.060 / 0.969 | 1.064 / 0.964 |
| Q, codes 0 / 31, 4.8 GHz, before | 50.8 / 26.5 | 50.7 / 17.6 | 46.9 / 35.5 |
| Same, after | 53.1 / 26.2 | 52.6 / 17.6 | 49.1 / 34.4 |
| Q, codes 0 / 31, 7.68 GHz, before | 59.5 / 16.6 | 59.2 / 11.0 | 56.1 / 22.2 |
| Same, after | 61.9 / 16.5 | 60.9 / 11.0 | 58.6 / 22.0 |

DRC and LVS are clean, and LVS still catches the fault `bank_msb_half`. The layout keeps its 152.8 by
147.5 um (22,532 um2), because the holds sit inside the units and the column runs between the switches
and the n plates. On the schematic (`signoff sim signoff/bank.toml bank_ac --schematic`) the ratios are
4.36, 4.61 and 4.09 and the largest step is 1.006, 1.007 and 1.007 of the mean step, against 4.40, 4.65,
4.12 and 1.023, 1.019, 1.029 before.

In the same high-mode run the mean of `xp4a` is within 1.1 mV of ground from 1 ns on, and the node swings
from -46 to +74 mV. The stress runs at code 0 moved down in frequency by 0.07 to 0.09 % at fast, and
those at code 31 by 0.02 % or less.

## Reading from both sides
`bank_ac` took the admittance from the p side's current alone. A hold on the n node alone then shows
less of its capacitance at code 0 than the tank sees, and the fall of Q at code 31 at fast (35.5 to
34.4) in the table above is the same one-sided effect. The same deck with the admittance taken from
the mean of both sides' currents, run in ngspice outside signoff on the same extractions, gave:

| Both sides, extracted | tt | slow | fast |
|---|---|---|---|
| Capacitance ratio, before | 3.214 | 3.368 | 3.039 |
| Same, after | 3.188 | 3.341 | 3.015 |
| Code 0 (fF), before / after | 65.3 / 65.8 | 67.9 / 68.5 | 62.8 / 63.3 |
| Q at code 31, 4.8 GHz, before / after | 27.0 / 27.1 | 18.0 / 18.0 | 36.2 / 36.4 |

Read this way the hold adds 0.5 fF to code 0 and leaves Q at code 31 where it was. The bank's n side
carries more capacitance than its p side, so the one-sided reading overstated the ratio by about 0.12
before this change too. `bank_ac` now reads both sides. `signoff run signoff/bank.toml` on the kept
layout then gave a ratio of 3.188, 3.341 and 3.015, largest steps of 1.059, 1.056 and 1.062 of the
mean, and Q at code 31 of 27.1, 18.0 and 36.4 at 4.8 GHz (tt, slow, fast), SIGNOFF PASS. The fast
corner keeps 0.5 % over the 3.0 row.

## Attempts
Ratios are from the `bank_ac` deck as signoff writes it, run on each attempt's extraction (`make -B
build/bank/bank.gds build/bank/bank.spice`). The first three rows add hold devices to the netlist of the
extraction of 61641dc without drawing them, and their oxide figure is from one high-mode run at code
31, vtune 0.9 V, fast. The oxide was run only where a figure is given.

| Attempt | Oxide, fast (V) | Ratio tt / slow / fast | Largest step, tt / slow / fast |
|---|---|---|---|
| Not drawn, w 0.15 l 1 um a unit on both nodes | 1.279 | 3.285 / 3.459 / 3.094 | 1.066 / 1.063 / 1.069 |
| Not drawn, w 0.15 l 3 um a unit on both nodes | 1.284 | | |
| Not drawn, w 0.15 l 1 um a unit on the p node | 1.280 | | |
| 1. Kit nmos (w 0.15 l 0.13 um) beside the switch on each node, drains up to the straps, sources on Metal1 to the tie strips under the plates | | 3.144 / 3.307 / 2.965 | 1.063 / 1.061 / 1.064 |
| 2. Kit nmos beside the switch on each node, drains on Metal1 to the switch's diffusions, sources to a Metal2 vss column a side | | 3.187 / 3.352 / 3.005 | 1.056 / 1.055 / 1.058 |
| 3. Tongues of both nodes under the gate strap, one shared source, Metal2 column at 1.4 um | | 3.153 / 3.300 / 2.985 | 1.062 / 1.059 / 1.063 |
| 4. Tongue of the n node only, Metal2 column at 1.4 um | | 3.326 / 3.508 / 3.129 | 1.063 / 1.060 / 1.064 |
| 5. As 4 with a Metal1 column at 2.6 um (kept) | 1.278 | 3.333 / 3.515 / 3.135 | 1.063 / 1.060 / 1.064 |

Every attempt kept the 22,532 um2 outline. Attempt 1 also failed DRC on the area of a Metal1 pad, and
attempt 5 at first on the Via1 enclosure at the column's foot. In attempts 1 and 2 the holds' drawn
wiring put 0.17 to 0.27 fF on each node of each unit in Magic's extraction, besides the device itself.
Attempt 3 read 3.102 at fast once the p tongue's area was set by hand to the tongue alone. Moving the
column from Metal2 at 1.4 um to Metal1 at 2.6 um cut what it added to an n node's coupling to vss from
0.09 to 0.04 fF a unit.

## Not run
The `blocks` bench (ranges, overlap, mode selection and start-up) was not run on this change, nor the
stress bench at tt and slow, nor the loop benches. The small frequency shifts above suggest that the
ranges hardly move, but that is not a result.
