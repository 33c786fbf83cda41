* Stand-in bias currents, 50 uA each (testbench only)
.subckt bias en mode ib_core ib_diva ib_divb ib_c2c ib_buf iref vdd vss
Icore ib_core vss 50u
Idiva vdd ib_diva 50u
Idivb vdd ib_divb 50u
Ic2c vdd ib_c2c 50u
Ibuf vdd ib_buf 50u
Iref vdd iref 50u
.ends bias
