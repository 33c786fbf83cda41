# Filter leakage in the detector and pump deck

## Seen
The detector and pump deck (`benches/pfd_cp.sp`) integrates the current of a 0 V meter between the
pump and the held vtune node. Whatever the filter itself leaks (the open hold switch into vmid, the
capacitors) flows back through the holding source and never reaches the meter, so the static phase
error left it out.

## Cause
The meter's place. In lock the pump has to make up the filter's leakage every cycle, so that charge
belongs in the figure.

## Fix
Before the forced currents of each case the deck now takes an operating point with the pump idle
(detector held in reset) and vtune held through 1 ohm. The filter's current is the pump's idle current
plus what the holding source delivers, `i(vam) - i(vs)`, and its charge over one reference period is
taken off the metered charge. Each case prints it as `leak_a`.

The leakage is small. In the sign-off run at slow (`signoff sim signoff/pll.toml pfd_cp --corner
slow`, 20 mismatch samples, schematic, working tree based on 86b3e10) it is 20 to 26 pA at 0.32 V,
57 pA at 0.6 V and 72 pA at 0.72 V, worth under 0.003 ps in every case. At fast_hot, 0.32 V, it is
-0.18 nA (vmid at 0.57 V feeds vint through the open hold switch), worth 0.005 ps at code 20 (the
detector deck with meters, no mismatch, schematic). The same slow run gave 5.5 to 25.9 ps over the
20 samples, which also holds the dump buffer change of the note on the pump at fast and hot, so
nearly all of its move from the earlier 6.0 to 21.8 ps comes from that change.
