* CML clock buffer into the serializer
.subckt outbuf in_p in_n out_p out_n ibias vdd vss

* tail mirrors
XMREF ibias ibias vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ low density, so the tails stay saturated near 0.2 V
XMT1 tail1 ibias vss vss sg13_lv_nmos w=44u l=0.13u ng=11 $ 22x, 1.1 mA
XMT2 tail2 ibias vss vss sg13_lv_nmos w=112u l=0.13u ng=28 $ 56x, 2.8 mA
XCREF ibias vss cap_cmim w=20u l=20u

* pre-amplifier, keeps the divider's load small
XM1 an in_p tail1 vss sg13_lv_nmos w=12u l=0.13u ng=4
XM2 ap in_n tail1 vss sg13_lv_nmos w=12u l=0.13u ng=4
XR1 vdd ap vss rppd w=2u l=4u b=0 $ about 550 ohm, steers XM3 and XM4 fully at slow
XR2 vdd an vss rppd w=2u l=4u b=0

* output stage
XM3 on ap tail2 vss sg13_lv_nmos w=30u l=0.13u ng=12
XM4 op an tail2 vss sg13_lv_nmos w=30u l=0.13u ng=12
XR3 vdd op vss rppd w=4u l=2.8u b=0 $ about 200 ohm
XR4 vdd on vss rppd w=4u l=2.8u b=0

* wiring
* The kit's Rparasitic written out (same value, res_rpara and tc1), because signoff 1.6c does not
* take Rparasitic for a kit device.
RP1 op out_p r={3*res_rpara} tc1=0.00353
RP2 on out_n r={3*res_rpara} tc1=0.00353
XCP1 ap vss cparasitic c=5f
XCP2 an vss cparasitic c=5f
XCP3 op vss cparasitic c=10f
XCP4 on vss cparasitic c=10f
.ends outbuf
