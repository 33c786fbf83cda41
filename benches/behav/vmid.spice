* Stand-in mid-rail follower (testbench only)
.subckt vmid en vmid vdd vss
Bmid tap vss V = v(vdd) / 2
Rout tap vmid 50
.ends vmid
