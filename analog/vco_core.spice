* Complementary class-B core of the dual-mode oscillator with varactors and Cc
.subckt vco_core p_p p_n s_p s_n vtune t0 t1 t2 t3 ibias vdd vss

* tail reference, 50 uA sunk by the bias block
XMD ibias ibias vdd vdd sg13_lv_pmos w=10u l=0.5u $ 5 uA/um keeps the mirror out of triode at 0.2 V
XCD ibias vdd cap_cmim w=20u l=20u $ quiet mirror gate

* tail code, inverted for the drain switches
XT0N t0n t0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XT0P t0n t0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XT1N t1n t1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XT1P t1n t1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XT2N t2n t2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XT2P t2n t2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XT3N t3n t3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XT3P t3n t3 vdd vdd sg13_lv_pmos w=1u l=0.13u

* Tail of 250 uA per step, (1 + code) steps. The low mode runs at code 2 (750 uA) and the
* high mode at code 15 (4 mA), where the mirror is just out of saturation at 3.3 mA (tt).
XMB tail ibias vdd vdd sg13_lv_pmos w=10u l=0.5u m=5
XM0 d0 ibias vdd vdd sg13_lv_pmos w=10u l=0.5u m=5
XS0 tail t0n d0 vdd sg13_lv_pmos w=10u l=0.13u m=1
XM1 d1 ibias vdd vdd sg13_lv_pmos w=10u l=0.5u m=10
XS1 tail t1n d1 vdd sg13_lv_pmos w=10u l=0.13u m=2
XM2 d2 ibias vdd vdd sg13_lv_pmos w=10u l=0.5u m=20
XS2 tail t2n d2 vdd sg13_lv_pmos w=10u l=0.13u m=4
XM3 d3 ibias vdd vdd sg13_lv_pmos w=10u l=0.5u m=40
XS3 tail t3n d3 vdd sg13_lv_pmos w=10u l=0.13u m=8
XCT tail vss cap_cmim w=30u l=30u $ 1.4 pF, shorts the second harmonic at the tail

* cross-coupled pairs
XNP p_p n_n vss vss sg13_lv_nmos w=32u l=0.13u ng=16 $ conducts 4 mA peak on 0.5 V of headroom
XNN p_n n_p vss vss sg13_lv_nmos w=32u l=0.13u ng=16
XPP p_p gpp tail tail sg13_lv_pmos w=64u l=0.13u ng=32 $ twice the NMOS, close to equal gm
XPN p_n gpn tail tail sg13_lv_pmos w=64u l=0.13u ng=32

* gate wiring across the core
* The kit's Rparasitic written out (same value, res_rpara and tc1), because signoff 1.6c does not
* take Rparasitic for a kit device.
RGP p_p n_p r={2*res_rpara} tc1=0.00353
RGN p_n n_n r={2*res_rpara} tc1=0.00353

* PMOS gates AC-coupled and held at 0.18 vdd. Stacked DC-coupled pairs left the tail in
* triode, and the slow corner's high mode did not start on 0.8 mA. The NMOS pair stays
* DC-coupled and sets the common mode.
XCKP p_n gpp cap_cmim w=16u l=16u $ 400 fF, 4x the PMOS gate
XCKN p_p gpn cap_cmim w=16u l=16u
XRKP gpp vbp vss rppd w=0.5u l=15u b=0 $ 8k, settles in 3 ns
XRKN gpn vbp vss rppd w=0.5u l=15u b=0
XRP1 vdd vbp vss rppd w=0.5u l=82u b=0
XRP2 vbp vss vss rppd w=0.5u l=18u b=0
XCBP vbp vss cap_cmim w=20u l=20u

* Varactors, AC-coupled. The gates rest at 0.83 vdd, so vtune 0.6 V sits mid-slope
* in either mode whatever the tank's common mode.
XRV1 vdd vb vss rppd w=0.5u l=20u b=0
XRV2 vb vss vss rppd w=0.5u l=100u b=0
XCV vb vss cap_cmim w=20u l=20u
XCAP p_p gvp cap_cmim w=10u l=10u $ 150 fF, twice the varactor
XCAN p_n gvn cap_cmim w=10u l=10u
XRBP gvp vb vss rppd w=0.5u l=80u b=0 $ 42k, light load on the tank
XRBN gvn vb vss rppd w=0.5u l=80u b=0
XVP vtune gvp vtune vss sg13_lv_nmos w=9u l=0.5u ng=9 rfmode=1 $ spans 3 to 4 band steps
XVN vtune gvn vtune vss sg13_lv_nmos w=9u l=0.5u ng=9 rfmode=1

* fixed primary capacitance, centres both modes
XCF p_p p_n cap_cmim w=2.7u l=2.7u $ 12 fF

* primary to secondary coupling
XCCP p_p s_p cap_cmim w=6.25u l=6.25u $ 60 fF
XCCN p_n s_n cap_cmim w=6.25u l=6.25u

* wiring
XCWP p_p vss cparasitic c=10f
XCWN p_n vss cparasitic c=10f
XCWT tail vss cparasitic c=10f
.ends vco_core
