impulse sensitivity of the oscillator at its lock point, small charge kicks on the primary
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

* start-up kick, as in the oscillator bench
Ikick p_n p_p PULSE(0 {swing*4m} 10p 20p 20p 60p)

* probe kicks
* One kick every few cycles, each a fraction of a cycle later in phase than the one before,
* so the kicks step through the whole cycle in one run.
Iprobe p_n p_p PULSE(0 {probe_a} {probe_start} 1p 1p {probe_width} {probe_period})

.control
set num_threads=1
tran $&tstep $&tstop 0 $&tstep
let vd = v(p_p) - v(p_n)
let vq = v(q_p) - v(q_n)
let vo = v(out_p) - v(out_n)
wrdata isf.dat vd v(p_p) v(p_n) v(xosc.xvco.xc.n_p) v(xosc.xvco.xc.n_n) v(xosc.xvco.xc.gpp) v(xosc.xvco.xc.gpn) v(xosc.xvco.xc.tail) v(xosc.h_p) v(xosc.h_n) vq vo v(clk4)
.endc
.end
