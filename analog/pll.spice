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

* bias, routed across the macro
Xbias bias_en mode ib_core_b ib_diva_b ib_divb_b ib_c2c_b ib_buf_b iref_b vdd vss bias
XRPcore ib_core_b ib_core Rparasitic r=20
XRPdiva ib_diva_b ib_diva Rparasitic r=20
XRPdivb ib_divb_b ib_divb Rparasitic r=20
XRPc2c ib_c2c_b ib_c2c Rparasitic r=20
XRPbuf ib_buf_b ib_buf Rparasitic r=20
XRPiref iref_b iref Rparasitic r=20
XCPcore ib_core vss cparasitic c=10f
XCPdiva ib_diva vss cparasitic c=10f
XCPdivb ib_divb vss cparasitic c=10f
XCPc2c ib_c2c vss cparasitic c=10f
XCPbuf ib_buf vss cparasitic c=10f
XCPiref iref vss cparasitic c=10f

* oscillator, vtune enters from the filter side
XRPosc vtune vtune_osc Rparasitic r=10
XCPosc vtune_osc vss cparasitic c=10f
Xvco p_p p_n s_p s_n vtune_osc b0 b1 b2 b3 b4 mode t0 t1 t2 t3 ib_core vdd vss vco

* tank to divider A
XRPtp p_p pa_p Rparasitic r=5
XRPtn p_n pa_n Rparasitic r=5
XCPtp pa_p vss cparasitic c=5f
XCPtn pa_n vss cparasitic c=5f
Xdiva pa_p pa_n h_p h_n ib_diva vdd vss div2_cml

* half-rate clock to divider B and the output buffer
XCPhp h_p vss cparasitic c=10f
XCPhn h_n vss cparasitic c=10f
Xdivb h_p h_n q_p q_n ib_divb vdd vss div2_cml
Xout h_p h_n out_p out_n ib_buf vdd vss outbuf

* quarter-rate clock to the CMOS divider, divide by 5 or 8 (sel8 follows mode)
Xc2c q_p q_n clk4 ib_c2c vdd vss cml2cmos
XCPclk4 clk4 vss cparasitic c=5f
Xdiv58 clk4 mode fb_d vdd vss div58
XRPfb fb_d fb Rparasitic r=20
XCPfb fb vss cparasitic c=10f
.ends pll
