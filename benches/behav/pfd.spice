* Stand-in tristate detector of kit flip-flops (testbench only)
.subckt pfd ref fb en force_up force_dn up dn wide vdd vss
Xup qup qupn ref vdd clear vdd vss sg13g2_dfrbp_1
Xdn qdn qdnn fb vdd clear vdd vss sg13g2_dfrbp_1
Xboth both qup qdn vdd vss sg13g2_nand2_1
Xd1 d1 both vdd vss sg13g2_dlygate4sd1_1
Xclear clear d1 en vdd vss sg13g2_and2_1
Xou up qup force_up vdd vss sg13g2_or2_1
Xod dn qdn force_dn vdd vss sg13g2_or2_1
Rwide wide vss 1meg
.ends pfd
