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

## Fix (not yet)
The bank's steps are to be mended in the schematic and the drawing together. Until then the bench
prints the figures at every corner, and the tank equations can take the measured bank in place of the
binary units: `python3 -m model.tank --bank FILE` reads a `bank_ac.dat`. With the extracted table of tt
they put the low mode's top at 4.910 GHz, 0.2 % over its target, and the smallest overlap at 66 %, where
the binary units gave 5.375 GHz and 292 %. The tank's fixed primary capacitance still holds the
estimated wiring that the extraction now carries, so the tank is to be centred again for the extracted
bank before those figures count.
