* Dual-mode oscillator: coils, bank and core
.subckt vco p_p p_n s_p s_n vtune b0 b1 b2 b3 b4 mode t0 t1 t2 t3 ibias vdd vss
XL p_p p_n s_p s_n coils
XB p_p p_n s_p s_n b0 b1 b2 b3 b4 mode vdd vss bank
XC p_p p_n s_p s_n vtune t0 t1 t2 t3 ibias vdd vss vco_core
.ends vco
