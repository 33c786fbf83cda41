* Behavioural oscillator and dividers for the settling run (testbench only)

* The divided phase is integrated as its lead over fref*time, in feedback cycles, so the
* time step never follows the GHz carrier. f(vtune) = f0 + k1 x + k2 x^2 + k3 x^3, x = vtune - v0.
.subckt vco_fb vtune fb vdd vss f0=4.8e9 v0=0.6 k1=150e6 k2=0 k3=0 ratio=20 fref=240e6 offset=0

* phase integrator, 1 V per feedback cycle
Bphase vss lead I = 1n * (time > 0 ? 1 : 0) *
+ ((f0 + k1*(v(vtune)-v0) + k2*(v(vtune)-v0)^2 + k3*(v(vtune)-v0)^3) / ratio - fref)
Cphase lead vss 1n
Rphase lead vss 1e13

* feedback edge, rising where the phase passes a whole cycle
* A plain sine is used, not a sharp tanh: a source is not held to the truncation error, and a
* sharp edge sampled by 70 ps steps moved the fb edge by up to 25 ps. The inverters square it.
Bedge raw vss V = v(vdd) / 2 * (1 - 0.9 * sin(2 * pi * (fref * time + offset + v(lead))))
Rdrive raw gate 200
Xinv1 mid1 gate vdd vss sg13g2_inv_1
Xinv2 mid2 mid1 vdd vss sg13g2_inv_1
Xinv3 fb mid2 vdd vss sg13g2_inv_2
.ends vco_fb
