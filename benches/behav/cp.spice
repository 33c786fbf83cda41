* Stand-in pump, unit 7.14 uA (testbench only)
.subckt cp up dn c0 c1 c2 c3 c4 c5 iref vtune vdd vss
Riref iref vss 10k
Bpump vss vtune I = 7.14u * (u(v(c0)-0.6) + 2*u(v(c1)-0.6) + 4*u(v(c2)-0.6) + 8*u(v(c3)-0.6)
+ + 16*u(v(c4)-0.6) + 32*u(v(c5)-0.6)) * (tanh(20*(v(up)-0.6)) - tanh(20*(v(dn)-0.6))) / 2
.ends cp
