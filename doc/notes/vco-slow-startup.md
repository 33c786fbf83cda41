# High mode did not start at the slow corner

## Seen
At the slow corner (ss, 125 C, 1.14 V, coil Q 10) the high mode died out at codes 15 to 31 (`benches/osc.sp`, tail code 15, swing under 0.08 V at code 15 and vtune 0.3). The core drew 0.86 mA instead of the 4 mA that the tail code asks for. The cancelling conductance read from the operating point was 4.2 mS, against a tank of 186 ohm at code 31, a small-signal loop gain of 0.78.

## Cause
With both pairs cross-coupled at DC, the NMOS gate-source voltage, the PMOS source-gate voltage and the tail's drain-source voltage must all fit in the supply at the operating point. At 1.14 V they do not, so the tail mirror sits in triode and the pairs carry only what their gate voltages allow, which sets the start-up gm.

## Fix
The PMOS gates are now AC-coupled from the opposite drains (400 fF) and held at 0.18 vdd through 8k of rppd. The PMOS source then rises until the pair carries the tail current, so the mirror stays in saturation and the full tail current flows at the operating point. The NMOS pair stays DC-coupled and sets the common mode. At tt the high mode's start-up gm rose from 6.1 mS to about 10 mS, and the slow corner's code 31 oscillates.
