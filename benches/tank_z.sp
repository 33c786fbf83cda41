tank impedance at the primary, core devices at their operating point, negative conductance cancelled
.include header.spice
.include cells.spice
.include params.spice

* params: mode b0-b4 t0-t3 vtune load
.option method=trap

* supply and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias ibias 0 50u

* controls
Vb0 b0 0 {vdd*b0}
Vb1 b1 0 {vdd*b1}
Vb2 b2 0 {vdd*b2}
Vb3 b3 0 {vdd*b3}
Vb4 b4 0 {vdd*b4}
Vm mode 0 {vdd*mode}
Vt0 t0 0 {vdd*t0}
Vt1 t1 0 {vdd*t1}
Vt2 t2 0 {vdd*t2}
Vt3 t3 0 {vdd*t3}
Vtune vtune 0 {vtune}

* tank and core
XL p_p p_n s_p s_n coils
XB bank_p bank_n bank_sp bank_sn b0 b1 b2 b3 b4 mode vdd vss bank
XC p_p p_n s_p s_n vtune t0 t1 t2 t3 ibias vdd vss vco_core

* wiring to the bank and its drawn paths, as in analog/vco.spice
RWP p_p bank_p r={0.65*res_rpara} tc1=0.00353
RWN p_n bank_n r={0.65*res_rpara} tc1=0.00353
RSP s_p bank_sp r={0.26*res_rpara} tc1=0.00353
RSN s_n bank_sn r={0.26*res_rpara} tc1=0.00353
XCWP bank_p vss cparasitic c=8f
XCWN bank_n vss cparasitic c=8f
XCSP s_p vss cparasitic c=12f
XCSN s_n vss cparasitic c=12f

* divider A as the load
.if (load == 1)
Vddd vddd 0 {vdd}
Xdiv p_p p_n q_p q_n ibd vddd vss div2_cml_a
Ibd vddd ibd 50u
Cqp q_p 0 20f
Cqn q_n 0 20f
.else
Cldp p_p 0 25f
Cldn p_n 0 25f
.endif

* Sources that return the pairs' differential gm current, set from the operating point
* below. The NMOS gates sit on the opposite drains, the PMOS gates on their coupling
* networks (xc.gpp, xc.gpn). Capacitances, Miller terms and output conductances stay in
* place, and the common mode is left alone so it cannot go unstable.
Gcn p_p p_n p_p p_n 0
Gcp p_p p_n xc.gpn xc.gpp 0

* 1 A differential test current into p_p, out of p_n
Itest p_n p_p dc 0 ac 1

.control
set num_threads=1
op
let gm_n = @n.xc.xnp.nsg13_lv_nmos[gm]
let gm_p = @n.xc.xpp.nsg13_lv_pmos[gm]
let g_n = gm_n / 2
let g_p = gm_p / 2
print gm_n gm_p
alter @gcn[gain] = g_n
alter @gcp[gain] = g_p
ac lin 2401 1g 25g
let zr = real(v(p_p) - v(p_n))
let zi = imag(v(p_p) - v(p_n))
wrdata tank_z.dat zr zi
.endc
.end
