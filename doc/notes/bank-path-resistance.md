# Wire resistance inside the drawn bank

## Seen
The bank's extraction is capacitance only, so no simulation saw the resistance of its wiring. In the
first drawing the mode switch reached the `s_p` and `s_n` pins through 0.39 um Metal3, about 15 to 18
ohm against the switch's own 2.1 ohm, which by the tank equations would have taken the high mode at code
16 from 7.77 to 7.25 GHz (Design review, review of the calibrating loop).

## Fix
The mode switch now sits at the secondary's pins, on 2.5 um TopMetal1 buses strapped by via arrays to
Metal2 to Metal5 sheets over every diffusion strip, and the primary's top plates hang under 2.65 um
TopMetal1 buses. Until resistance is extracted, `analog/vco.spice` (and the benches that copy its wiring,
`benches/tank_z.sp` and `benches/noise_tank.sp`) carries these paths as series resistors, computed below
from the drawn widths, lengths and cut counts of `layout/bank.py`. Sheet resistances are from the SG13G2
process specification (section 2.13: TopMetal1 18 mohm/sq, Metal2 to Metal5 88 mohm/sq, Metal1 110
mohm/sq) and cut resistances from its section 2.14 (Cont 17 ohm, Via1 to Via4 9 ohm, TopVia1 2.2 ohm).
A level's cuts are taken in parallel. Along a bus fed at its middle and loaded evenly, the mean path is a
third of the path to its end.

Secondary, each pin to the mode switch's diffusion (150 fingers of 3 um):

| Part | Drawing | Ohm |
|---|---|---|
| TopMetal1 bus | 2.5 by 76.8 um, pin at the centre: 15.4 squares to an end | 0.276 to the end, 0.092 mean |
| TopVia1 | 180 cuts | 0.012 |
| Via2, Via3, Via4 | 480 cuts a level | 0.056 for the three |
| Via1 | 225 cuts | 0.040 |
| Metal1 pads | 2.5 squares a strip, 75 strips | 0.004 |
| Cont | 300 cuts | 0.057 |
| Total | | 0.44 to the farthest finger, 0.26 mean |

Primary, each pin to the units' top plates:

| Part | Drawing | Ohm |
|---|---|---|
| TopMetal1 bus | 2.65 by 122.3 um, pin at the centre: 23.1 squares to an end | 0.415 to the end, 0.138 mean |
| MIM top-plate vias | 4 cuts a unit at TopVia1's 2.2 ohm (the specification gives no figure of its own), 31 units | 0.018 with every unit closed |
| Total | | about 0.15 with every unit closed |

`vco.spice` puts 0.26 ohm in series with each secondary pin, about 0.5 ohm across the secondary against
the mode switch's 1.2 to 2.0 ohm, and adds 0.15 ohm to the 0.5 ohm estimated for the wiring from the
core to each primary pin. These are kit resistors written out as `r * res_rpara` with the kit's `tc1`, as
for every wire resistor here (`doc/notes/tool-rparasitic.md`). The two secondary paths together come to
about half the 1 ohm that the Design review gave as the aim.
