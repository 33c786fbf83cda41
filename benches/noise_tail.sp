tail current noise of the oscillator, tank held at its common mode
.include header.spice
.include cells.spice
.include params.spice

.option method=trap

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

* Both primary nodes are held at the cycle's mean, so the tail current, with the bias noise
* mirrored into it, flows through the PMOS pair into the two sources and the probes sum it.
Vp p_p 0 {vcm}
Vn p_n 0 dc {vcm} ac 1
Hp o1 0 Vp 1
Hn o2 o1 Vn 1

.control
set num_threads=1
op
let tail_ma = (i(vp) + i(vn)) * 1e3
print tail_ma
noise v(o2) Vn dec 10 1e3 1e9 1
setplot noise1
set filetype=ascii
write noise_tail.raw
.endc
.end
