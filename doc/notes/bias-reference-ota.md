# Pump reference amplifier ran in triode

## Seen
In the bias operating point at tt, the pump reference resistor held 0.279 V against a 0.302 V tap, an error of 7 %, and the error moved between corners.

## Cause
The first cut forced vdd/4 across the resistor with a PMOS-input amplifier driving an NMOS follower. The follower's gate sat near 0.73 V, which left the input pair's output device with under 0.1 V across it, so the amplifier had almost no gain.

## Fix
The tap moved to vdd/2 and the resistor to ten quarter-segments of the filter resistor (20.8 kohm). An NMOS-input amplifier now drives the gate of a PMOS source whose mirror copy is iref, so the amplifier output sits near its own load's diode voltage. The resistor holds the tap within 4 mV at every corner.
