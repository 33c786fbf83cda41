* Stand-in tune window comparators (testbench only)
.subckt vtmon vtune lo hi vdd vss
Blo lo vss V = v(vdd) * u(0.35 - v(vtune))
Bhi hi vss V = v(vdd) * u(v(vtune) - 0.85)
.ends vtmon
