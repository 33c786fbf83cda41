# Oscillator tail mirror in triode

## Seen
The first core ran the high mode at only 0.26 V differential swing with tail code 15 (`benches/osc.sp`, tt, mode 1, code 16). The operating point put the tail node 54 mV below vdd, and the supply current was far under the 4 mA the code asks for.

## Cause
The tail reference was a 2 um / 0.5 um PMOS carrying 50 uA, which needs 0.92 V of source-gate voltage. The mirror devices therefore needed about 0.45 V of drain-source voltage to saturate. With the NMOS and PMOS pairs stacked on 1.2 V there is no room for that, so the mirror sat deep in triode and the core was starved.

## Fix
The reference and every mirror unit are now 10 um / 0.5 um (5 uA/um, about 0.2 V of saturation voltage), and the cross-coupled pairs were widened to 32 um (NMOS) and 64 um (PMOS) so they carry the peak current on about 0.5 V of headroom. Most of the fixed primary capacitor of the first cut went, because the wider pairs bring that capacitance themselves. The high mode now swings 0.7 to 0.9 V differential across the bank at tt.

The pairs still left the mirror too little voltage at the slow corner. AC-coupled PMOS gates resolved that (see the note on the slow-corner start-up of the high mode).
