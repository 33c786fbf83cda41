# Large start offset hid a divider failure

## Seen
With the dividers started 200 mV off balance, the chain testbench (`benches/div2.sp`, high mode, ss transistors at 125 C with low rppd and MIM values) showed the second divider dividing correctly for the first 6 ns and then running free. A 6 ns sweep of the same case had passed.

## Cause
The start offset of the first divider charges the second divider's coupling capacitors unequally. The difference decays through the 10 kohm gate bias resistors with a time constant of about 3 ns, and while it lasts the second divider's clock transistors are unbalanced, which helps it divide. The failure only appears once the gate bias has settled.

## Fix
The start offset went down to 50 mV, the measurement window starts after 3 ns and every chain run lasts 11 ns or more, so each check covers the settled state. The sizing sweeps that had passed on short runs were repeated on 14 ns runs.
