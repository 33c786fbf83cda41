# Wire resistance written out for signoff

## Seen
`signoff sim signoff/pll.toml blocks --corner tt` stopped before running anything with "the schematic of
vco_core has no .subckt Rparasitic, which vco_core uses". Every row of the bench was then unmeasured.

## Cause
signoff 1.6c reads the kit's `cparasitic` as a wire load but does not count the kit's `Rparasitic`
among the kit's devices, so it looks for that subcircuit in our own schematics.

## Fix
Each wire resistor is the kit's `Rparasitic` written out: a resistor of `r*res_rpara` with
`tc1 = 0.00353`, which is exactly the kit's subcircuit body. The simulation is the same as before.
The leaf blocks `bank`, `vco_core`, `div2_cml` and `outbuf` use this form. The `pll` level and the benches,
which signoff does not read as cells, keep the kit's `Rparasitic`.
