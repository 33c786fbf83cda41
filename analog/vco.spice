* Dual-mode oscillator: coils, bank and core
.subckt vco p_p p_n s_p s_n vtune b0 b1 b2 b3 b4 mode t0 t1 t2 t3 ibias vdd vss
XL p_p p_n s_p s_n coils
XB bank_p bank_n bank_sp bank_sn b0 b1 b2 b3 b4 mode vdd vss bank
XC p_p p_n s_p s_n vtune t0 t1 t2 t3 ibias vdd vss vco_core

* wiring to the bank, and the drawn paths inside it that capacitance-only extraction leaves out
* The kit's Rparasitic written out (same value, res_rpara and tc1), because signoff 1.6c does not
* take Rparasitic for a kit device. Primary: 0.5 ohm estimated to the bank, 0.15 ohm drawn to its
* units; secondary: 0.26 ohm drawn from each pin to the mode switch (doc/notes/bank-path-resistance.md).
RWP p_p bank_p r={0.65*res_rpara} tc1=0.00353
RWN p_n bank_n r={0.65*res_rpara} tc1=0.00353
RSP s_p bank_sp r={0.26*res_rpara} tc1=0.00353
RSN s_n bank_sn r={0.26*res_rpara} tc1=0.00353
XCWP bank_p vss cparasitic c=8f
XCWN bank_n vss cparasitic c=8f
XCSP s_p vss cparasitic c=12f
XCSN s_n vss cparasitic c=12f
.ends vco
