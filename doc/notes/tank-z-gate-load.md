# Tank impedance testbench missed the core's gate load

## Seen
The first `benches/tank_z.sp` put the wanted resonances at 5.69 GHz (low mode) and 9.34 GHz (high mode) at tt, code 16, while the oscillator bench ran at 4.76 and 7.65 GHz. The low mode's window ratio read 1.3 dB because the shifted peak sat next to the high-mode window.

## Cause
The negative conductance was removed by tying each cross-coupled gate to its drain's DC level through a large resistor and grounding it at RF. That also removed the gate capacitance and the Miller part of Cgd from the tank, which is about a fifth of the primary capacitance.

## Fix
The core keeps its own cross-coupling in the testbench. After the operating point the testbench reads gm of one NMOS and one PMOS of the pairs and sets two bench-only sources across p_p and p_n. One is a conductance of gmn/2, the other returns gmp/2 times the differential voltage on the PMOS gates, which are AC-coupled. Together they cancel the pairs' differential negative conductance and leave every capacitance, output conductance and the common mode in place. Cancelling each device's gm on its own, common mode included, left the common mode without any restoring conductance and the low-mode impedance read a flat 14 ohm. With the differential sources the resonances land within 1 % of the oscillator bench (4.75 and 7.73 GHz at code 16, tt).
