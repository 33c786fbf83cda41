oscillator frequency and amplitude at one mode, band, tail code and vtune, loaded as in the loop
.include header.spice
.include cells.spice
.include params.spice

.option method=trap
.csparam tstep={tstep} tstop={tstop} tmeas={tmeas} cycles={cycles} vsupply={vdd}

* supply and codes through a 1k source impedance
Vdd vdd 0 {vdd}
Vss vss 0 0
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
Ven ens 0 {vdd}
Ren ens bias_en 1k

* vtune held as the filter holds it in lock, C2 and C1 behind R
Vtune vts 0 {vtune}
Rtune vts vtune 8k
Ctune vtune 0 2.6p

* oscillator, bias and dividers as wired in the loop
Xosc vtune p_p p_n s_p s_n out_p out_n q_p q_n ib_c2c iref b0 b1 b2 b3 b4 mode t0 t1 t2 t3
+ bias_en vdd vss osc_div

* loads: serializer behind a 200 um wire, the CMOS converter, the pump's reference diode
XRPop out_p ser_p Rparasitic r=40
XRPon out_n ser_n Rparasitic r=40
XCPwp out_p 0 cparasitic c=30f
XCPwn out_n 0 cparasitic c=30f
XCPsp ser_p 0 cparasitic c=150f
XCPsn ser_n 0 cparasitic c=150f
XMiref iref iref vss vss sg13_lv_nmos w=2u l=2u m=4
Xc2c q_p q_n clk4 ib_c2c vdd vss cml2cmos
XCPclk4 clk4 0 cparasitic c=10f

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
meas tran vsmax max vs from=$&tmeas
meas tran vsmin min vs from=$&tmeas
meas tran spmin min v(s_p) from=$&tmeas
meas tran spmax max v(s_p) from=$&tmeas
meas tran ppavg avg v(p_p) from=$&tmeas
meas tran idd avg i(vdd) from=$&tmeas
let gate = v(xosc.xvco.xb.gsw)
let low_side = (v(s_p) + v(s_n) - abs(vs)) / 2
let high_side = (v(s_p) + v(s_n) + abs(vs)) / 2
let gate_source = gate - low_side
let drain_gate = high_side - gate
meas tran swvgs max gate_source from=$&tmeas
meas tran swvdg max drain_gate from=$&tmeas
meas tran bankmax max v(xosc.xvco.xb.xp4a) from=$&tmeas
meas tran bankmin min v(xosc.xvco.xb.xp4a) from=$&tmeas

* switch stress, mode and bit 4
let mode_gate = v(xosc.xvco.xb.gsw)
let mode_gate_source = abs(mode_gate - v(s_n))
let mode_gate_drain = abs(mode_gate - v(s_p))
let bank_gate = v(xosc.xvco.xb.bb4)
let bank_drain = v(xosc.xvco.xb.xp4a)
let bank_source = v(xosc.xvco.xb.xn4a)
let bank_gate_source = abs(bank_gate - bank_source)
let bank_gate_drain = abs(bank_gate - bank_drain)
meas tran mode_gate_source_max max mode_gate_source from=$&tmeas
meas tran mode_gate_drain_max max mode_gate_drain from=$&tmeas
meas tran mode_gate_max max mode_gate from=$&tmeas
meas tran mode_gate_min min mode_gate from=$&tmeas
meas tran mode_drain_max max v(s_p) from=$&tmeas
meas tran mode_drain_min min v(s_p) from=$&tmeas
meas tran mode_source_max max v(s_n) from=$&tmeas
meas tran mode_source_min min v(s_n) from=$&tmeas
meas tran bank_gate_source_max max bank_gate_source from=$&tmeas
meas tran bank_gate_drain_max max bank_gate_drain from=$&tmeas
meas tran bank_gate_max max bank_gate from=$&tmeas
meas tran bank_gate_min min bank_gate from=$&tmeas
meas tran bank_drain_high max bank_drain from=$&tmeas
meas tran bank_drain_low min bank_drain from=$&tmeas
meas tran bank_source_high max bank_source from=$&tmeas
meas tran bank_source_low min bank_source from=$&tmeas

let freq_ghz = ($&cycles - 1) / (tb - ta) / 1e9
let amp_diff = (vdmax - vdmin) / 2
let amp_sec = (vsmax - vsmin) / 2
let cm_pri = ppavg
let sec_min = spmin
let sec_max = spmax
let power_mw = -idd * $&vsupply * 1e3
let switch_vgs_max = swvgs
let switch_vdg_max = swvdg
let bank_drain_max = bankmax
let bank_drain_min = bankmin
print freq_ghz amp_diff amp_sec cm_pri sec_min sec_max power_mw
print switch_vgs_max switch_vdg_max bank_drain_max bank_drain_min
.endc
.end
