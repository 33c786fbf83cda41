# Oscillator tail mirror in triode

## Seen
The first core ran the high mode at only 0.26 V differential swing with tail code 15 (`benches/osc.sp`, tt, mode 1, code 16). The operating point put the tail node 54 mV below vdd, and the supply current was far under the 4 mA the code asks for.

## Cause
The tail reference was a 2 um / 0.5 um PMOS carrying 50 uA, which needs 0.92 V of source-gate voltage. The mirror devices therefore needed about 0.45 V of drain-source voltage to saturate. With the NMOS and PMOS pairs stacked on 1.2 V there is no room for that, so the mirror sat deep in triode and the core was starved.

## Fix
The reference and every mirror unit are now 10 um / 0.5 um (5 uA/um, about 0.2 V of saturation voltage), and the cross-coupled pairs were widened to 36 um (NMOS) and 72 um (PMOS) so they carry the peak current on about 0.5 V of headroom. The fixed primary capacitor that the first cut needed was removed, because the wider pairs bring the same capacitance. The high mode now swings 0.9 to 1.0 V differential across the bank.

Note that the tail still does not reach the nominal 250 uA a step at the top codes. Tail code 15 draws about 2.5 mA in the high mode at tt, because the class-B pairs leave the mirror about 0.2 V at the operating point.
