* Oscillator level: bias, dual-mode oscillator, CML dividers and output buffer as wired in the loop
.subckt osc_div vtune p_p p_n s_p s_n out_p out_n q_p q_n ib_c2c iref b0 b1 b2 b3 b4 mode
+ t0 t1 t2 t3 bias_en vdd vss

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
Xdiva pa_p pa_n h_p h_n ib_diva vdd vss div2_cml_a

* half-rate clock to divider B and the output buffer
XCPhp h_p vss cparasitic c=10f
XCPhn h_n vss cparasitic c=10f
Xdivb h_p h_n q_p q_n ib_divb vdd vss div2_cml
Xout h_p h_n out_p out_n ib_buf vdd vss outbuf

.ends osc_div
