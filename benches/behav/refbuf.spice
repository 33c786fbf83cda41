* Stand-in reference receiver (testbench only)
.subckt refbuf ref_in ref vdd vss
X1 mid ref_in vdd vss sg13g2_inv_1
X2 ref mid vdd vss sg13g2_inv_2
.ends refbuf
