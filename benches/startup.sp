oscillator start-up from a small kick on the primary or the secondary
.include header.spice
.include cells.spice
.include params.spice

* params: mode b0-b4 t0-t3 vtune kick swing load tstep tstop tmeas tprior cycles
.option method=trap reltol=1e-4
.csparam tstep={tstep} tstop={tstop} tmeas={tmeas} tprior={tprior} cycles={cycles} vsupply={vdd}

* supply and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias ibias 0 50u

* controls through a 1k source impedance
Vb0 b0s 0 {vdd*b0}
Rb0 b0s b0 1k
Vb1 b1s 0 {vdd*b1}
Rb1 b1s b1 1k
Vb2 b2s 0 {vdd*b2}
Rb2 b2s b2 1k
Vb3 b3s 0 {vdd*b3}
Rb3 b3s b3 1k
Vb4 b4s 0 {vdd*b4}
Rb4 b4s b4 1k
Vm ms 0 {vdd*mode}
Rm ms mode 1k
Vt0 t0s 0 {vdd*t0}
Rt0 t0s t0 1k
Vt1 t1s 0 {vdd*t1}
Rt1 t1s t1 1k
Vt2 t2s 0 {vdd*t2}
Rt2 t2s t2 1k
Vt3 t3s 0 {vdd*t3}
Rt3 t3s t3 1k
Vtune vts 0 {vtune}
Rtune vts vtune 1k
Ctune vtune 0 10p

* oscillator
Xvco p_p p_n s_p s_n vtune b0 b1 b2 b3 b4 mode t0 t1 t2 t3 ibias vdd vss vco

* Load: divider A with its own 50 uA bias, its outputs at the next stages' input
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

* Kick: a 60 ps current pulse from the operating point. Every AC-coupled node then starts
* at its rest level, where an .ic on the tank would offset the varactor bias for 10 ns.
.if (kick == 1)
Ikick p_n p_p PULSE(0 {swing*4m} 10p 20p 20p 60p)
.else
Ikick s_n s_p PULSE(0 {swing*4m} 10p 20p 20p 60p)
.endif

.control
set num_threads=1
tran $&tstep $&tstop 0 $&tstep
let vd = v(p_p) - v(p_n)
let vs = v(s_p) - v(s_n)
meas tran ta when vd=0 rise=1 from=$&tmeas
meas tran tb when vd=0 rise=$&cycles from=$&tmeas
meas tran vdmax max vd from=$&tmeas
meas tran vdmin min vd from=$&tmeas
* swing in the 2 ns before the judged window, for the flatness check
meas tran vdmax0 max vd from=$&tprior to=$&tmeas
meas tran vdmin0 min vd from=$&tprior to=$&tmeas
meas tran vsmax max vs from=$&tmeas
meas tran vsmin min vs from=$&tmeas
meas tran spmin min v(s_p) from=$&tmeas
meas tran spmax max v(s_p) from=$&tmeas
meas tran ppavg avg v(p_p) from=$&tmeas
meas tran idd avg i(vdd) from=$&tmeas
let gate = v(xvco.xb.gsw)
let low_side = (v(s_p) + v(s_n) - abs(vs)) / 2
let high_side = (v(s_p) + v(s_n) + abs(vs)) / 2
let gate_source = gate - low_side
let drain_gate = high_side - gate
meas tran swvgs max gate_source from=$&tmeas
meas tran swvdg max drain_gate from=$&tmeas
meas tran bankmax max v(xvco.xb.xp4a) from=$&tmeas
meas tran bankmin min v(xvco.xb.xp4a) from=$&tmeas
let freq_ghz = ($&cycles - 1) / (tb - ta) / 1e9
let amp_diff = (vdmax - vdmin) / 2
let amp_before = (vdmax0 - vdmin0) / 2
let amp_sec = (vsmax - vsmin) / 2
let cm_pri = ppavg
let sec_min = spmin
let sec_max = spmax
let power_mw = -idd * $&vsupply * 1e3
let switch_vgs_max = swvgs
let switch_vdg_max = swvdg
let bank_drain_max = bankmax
let bank_drain_min = bankmin
print freq_ghz amp_diff amp_before amp_sec cm_pri sec_min sec_max power_mw
print switch_vgs_max switch_vdg_max bank_drain_max bank_drain_min
wrdata startup.dat vd vs
.endc
.end
