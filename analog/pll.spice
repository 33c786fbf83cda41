* PLL level: reference path, detector, pump, filter, dual-mode oscillator and feedback dividers
.subckt pll ref_in out_p out_n ref fb wide vt_lo vt_hi b0 b1 b2 b3 b4 mode t0 t1 t2 t3
+ c0 c1 c2 c3 c4 c5 hold bias_en pfd_en force_up force_dn vdd vss

* reference and detector
Xrefbuf ref_in ref_b vdd vss refbuf
XRPref ref_b ref Rparasitic r=20
XCPref ref vss cparasitic c=10f
Xpfd ref fb pfd_en force_up force_dn up dn wide vdd vss pfd
XCPup up vss cparasitic c=5f
XCPdn dn vss cparasitic c=5f

* pump and filter
Xcp up dn c0 c1 c2 c3 c4 c5 iref vtune_cp vdd vss cp
XRPvt vtune_cp vtune Rparasitic r=10
XCPvt vtune_cp vss cparasitic c=10f
Xlpf vtune vint hold vmid vss lpf
Xvmid bias_en vmid vdd vss vmid
Xvtmon vtune vt_lo vt_hi vdd vss vtmon

* bias, oscillator and CML dividers
Xosc vtune p_p p_n s_p s_n out_p out_n q_p q_n ib_c2c iref b0 b1 b2 b3 b4 mode t0 t1 t2 t3
+ bias_en vdd vss osc_div

* quarter-rate clock to the CMOS divider, divide by 5 or 8 (sel8 follows mode)
Xc2c q_p q_n clk4 ib_c2c vdd vss cml2cmos
XCPclk4 clk4 vss cparasitic c=5f
Xdiv58 clk4 mode fb_d vdd vss div58
XRPfb fb_d fb Rparasitic r=20
XCPfb fb vss cparasitic c=10f
.ends pll
