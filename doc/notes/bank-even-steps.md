# Bank steps that scale with weight

## Seen
Every bit of the bank had one 100 um rppd rest resistor and one pull-down on its switch node, whatever its
weight. The resistor's model puts about 4.8 fF at each end, so a unit of bit 0 carried far more of it than
a unit of bit 4, and the carries stepped by more than the mean step: 2.03 times it into code 16 on the
schematic at tt (`doc/notes/bank-steps-per-code.md`). Between the vtmon thresholds bands 15 and 16 then
did not overlap at slow.

## Cause
A unit's step is its MIM less the MIM in series with its switch node's capacitance. Whatever sits on the
node and does not grow with the bit's weight makes the small bits' units step less than the large bits'
ones, and a carry pays the difference fifteen times over.

## Fix
Each unit group now has its own switch nodes and one rhigh rest head per side, made of as many 16 um
segments as the group has units (`b = g - 1`), so the head's capacitance on the node and its length grow
with the group. Bit 0 is one group of one unit, bits 1 to 4 two groups each. The heads' far ends sit on a
rest line per bit, driven to vm while the bit is open and to ground while it is closed, so a closed switch
keeps the full supply as gate drive. The p and n heads of a bit share their line, whose differential
currents cancel. The pull-downs on the switch nodes are gone. The rest line settles in well under a
microsecond (a head of g segments is about 47 kohm times g on g units of about 14 fF).

A head is a shunt loss on an open node. A 16 um head on every unit would put 31 such losses on each
side at code 0, and a longer head costs more capacitance than it saves, so the head is per group: its
capacitance per unit stays the same while its loss per unit falls with the group's size.

`signoff sim signoff/bank.toml bank_ac --schematic` on this revision (2.85 um units, 4 um switches):

| Figure | tt | slow | fast |
|---|---|---|---|
| Capacitance ratio, code 31 over 0, 4.8 GHz | 4.40 | 4.65 | 4.12 |
| Largest / smallest step over the mean step | 1.023 / 0.997 | 1.019 / 0.996 | 1.029 / 0.996 |
| Q at code 0 / 31, 4.8 GHz | 36.0 / 26.6 | 36.5 / 17.6 | 32.3 / 35.6 |
| Mode switch on resistance, 7.68 GHz (ohm) | 1.43 | 1.96 | 1.20 |

The schematic's Q at code 0 was 41 at tt before the change. The drawn bank's figures are in the README
(Drawn bank).
