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

* Tail of 250 uA per step, (1 + code) steps. The low mode runs at code 3 (1 mA) and the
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

* Varactor bias ladder, 0.74, 0.49 and 0.26 of vdd
XRV1 vdd vb2 vss rppd w=0.5u l=62u b=0 $ 128k in all, 9 uA
XRV2 vb2 vb3 vss rppd w=0.5u l=60u b=0
XRV3 vb3 vb4 vss rppd w=0.5u l=56u b=0
XRV4 vb4 vss vss rppd w=0.5u l=62u b=0
XCV2 vb2 vss cap_cmim w=20u l=20u
XCV3 vb3 vss cap_cmim w=20u l=20u
XCV4 vb4 vss cap_cmim w=20u l=20u
XRV0 vdd vb1 vss rppd w=0.5u l=20u b=0 $ no DC current, so vb1 is vdd filtered
XCV1 vb1 vss cap_cmim w=20u l=20u

* Varactors in four sections, AC-coupled, gates resting 0.3 V apart at tt.
* With the tank swing on its gate one section's Kvco is a bell about 0.45 V wide,
* centred near vtune = vgate - 0.5 V. The top section cannot rest above vdd, so the
* window ends near 0.6 vdd, and the lower sections hold Kvco flat below it.
XCA1P p_p gvp1 cap_cmim w=6.8u l=6.8u $ twice the varactor
XCA1N p_n gvn1 cap_cmim w=6.8u l=6.8u
XRG1P gvp1 vb1 vss rppd w=0.5u l=80u b=0 $ 42k, light load on the tank
XRG1N gvn1 vb1 vss rppd w=0.5u l=80u b=0
XV1P vtune gvp1 vtune vss sg13_lv_nmos w=4.2u l=0.5u ng=4 rfmode=1
XV1N vtune gvn1 vtune vss sg13_lv_nmos w=4.2u l=0.5u ng=4 rfmode=1

XCA2P p_p gvp2 cap_cmim w=6.3u l=6.3u
XCA2N p_n gvn2 cap_cmim w=6.3u l=6.3u
XRG2P gvp2 vb2 vss rppd w=0.5u l=80u b=0
XRG2N gvn2 vb2 vss rppd w=0.5u l=80u b=0
XV2P vtune gvp2 vtune vss sg13_lv_nmos w=3.6u l=0.5u ng=4 rfmode=1
XV2N vtune gvn2 vtune vss sg13_lv_nmos w=3.6u l=0.5u ng=4 rfmode=1

XCA3P p_p gvp3 cap_cmim w=6.5u l=6.5u
XCA3N p_n gvn3 cap_cmim w=6.5u l=6.5u
XRG3P gvp3 vb3 vss rppd w=0.5u l=80u b=0
XRG3N gvn3 vb3 vss rppd w=0.5u l=80u b=0
XV3P vtune gvp3 vtune vss sg13_lv_nmos w=3.8u l=0.5u ng=4 rfmode=1
XV3N vtune gvn3 vtune vss sg13_lv_nmos w=3.8u l=0.5u ng=4 rfmode=1

XCA4P p_p gvp4 cap_cmim w=7.45u l=7.45u
XCA4N p_n gvn4 cap_cmim w=7.45u l=7.45u
XRG4P gvp4 vb4 vss rppd w=0.5u l=80u b=0
XRG4N gvn4 vb4 vss rppd w=0.5u l=80u b=0
XV4P vtune gvp4 vtune vss sg13_lv_nmos w=5u l=0.5u ng=5 rfmode=1 $ works on its subthreshold tail
XV4N vtune gvn4 vtune vss sg13_lv_nmos w=5u l=0.5u ng=5 rfmode=1

* primary to secondary coupling
XCCP p_p s_p cap_cmim w=6.25u l=6.25u $ 60 fF
XCCN p_n s_n cap_cmim w=6.25u l=6.25u

* wiring
XCWP p_p vss cparasitic c=10f
XCWN p_n vss cparasitic c=10f
XCWT tail vss cparasitic c=10f
.ends vco_core
