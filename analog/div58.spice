* TSPC divider by 5 (sel8 low) or 8 (sel8 high)
.subckt div58 clk sel8 out vdd vss

* positive-edge TSPC flip-flop, qb = not d, q buffered
.subckt div58_flop ck d q qb vdd vss
XP1 x1 d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XP2 x ck x1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XN1 x d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XP3 y ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XN2 y x y1 vss sg13_lv_nmos w=1u l=0.13u ng=1
XN3 y1 ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XP4 qb y vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XN4 qb ck n1 vss sg13_lv_nmos w=1u l=0.13u ng=1
XN5 n1 y vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XI1 q qb vdd vss sg13g2_inv_1
.ends div58_flop

* clock gating, the idle divider sees a steady high clock
XI0 sel5 sel8 vdd vss sg13g2_inv_1
XG5 ck5 clk sel5 vdd vss sg13g2_nand2_2
XG8 ck8 clk sel8 vdd vss sg13g2_nand2_1

* divide by 5, three-stage shift register with NOR feedback
XF1 ck5 d1 q1 qb1 vdd vss div58_flop
XF2 ck5 q1 q2 qb2 vdd vss div58_flop
XF3 ck5 q2 q3 qb3 vdd vss div58_flop
XNOR d1 q2 q3 vdd vss sg13g2_nor2_1

* divide by 8, three toggle stages
XT1 ck8 t1b t1 t1b vdd vss div58_flop
XT2 t1 t2b t2 t2b vdd vss div58_flop
XT3 t2 t3b t3 t3b vdd vss div58_flop

* select and drive
XMX sel q1 t3 sel8 vdd vss sg13g2_mux2_1
XB0 out sel vdd vss sg13g2_buf_2
XCP1 ck5 vss cparasitic c=5f
XCP2 ck8 vss cparasitic c=3f
XCP3 out vss cparasitic c=5f
.ends div58
