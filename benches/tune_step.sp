oscillator's response to a vtune step: tune-port charge and frequency, loaded as in the loop
.include header.spice
.include cells.spice
.include params.spice

.option method=trap
.csparam tstep={tstep} tstop={tstop}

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

* vtune stepped by dv at tat through 50 ohm, 50 ps edge
Vtune vts 0 pwl(0 {vtune} {tat} {vtune} {tat+50p} {vtune+dv})
Rtune vts vtune 50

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
let itune = i(vtune)
wrdata tune_step.dat vd itune
.endc
.end
