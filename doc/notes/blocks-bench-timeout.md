# Blocks bench cut off by the runner's own time limit

## Seen
In the clean-clone run of commit 2c00242 the `blocks` bench stopped at every corner with
`pfd_timing.sp: timed out after 1800 s`, the detector run of the model's parameters, and none of its
rows had a figure. The same bench alone at tt took 16 minutes of wall time and passed every row
(`signoff sim signoff/pll.toml blocks --corner tt`, schematic).

## Cause
The bench now waits for the loop bench's band runs and fit, so its detector run started about 50 minutes
into the sign-off, beside the six settling and six ten-cycle runs at raised priority. At normal priority
it got a few percent of a core, and after 30 minutes `sim.spice.run`'s default limit of 1800 s cut it
off. The limit was in wall-clock seconds, so the load on the machine decided the verdict.

## Fix
A tool run is now bounded only against a hang (`HANG_S`, four hours, in `sim/spice.py`), for the ngspice,
Icarus and flow runs alike. Every run is bounded by its own simulated time or case count, and signoff's
limit on each bench stands above them. The `blocks` bench and the ten-cycle runs take the loop runs'
priority, as the logic and flow benches do, so the 60 detector and pump samples fill what is left.
