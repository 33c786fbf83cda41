* Stand-in loop filter (testbench only)
.subckt lpf vtune vint hold vmid vss
R1 vtune vint 8.3k
C1 vint vss 40p
C2 vtune vss 2.6p
Shold vint vmid hold vss hold_switch
.model hold_switch sw vt=0.6 vh=0.05 ron=100 roff=1e12
.ends lpf
