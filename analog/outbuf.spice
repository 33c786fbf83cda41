* CML clock buffer into the serializer
.subckt outbuf in_p in_n out_p out_n ibias vdd vss

* tail mirrors
XMREF ibias ibias vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMT1 tail1 ibias vss vss sg13_lv_nmos w=16u l=0.13u ng=4 $ 16x, 0.8 mA
XMT2 tail2 ibias vss vss sg13_lv_nmos w=56u l=0.13u ng=14 $ 56x, 2.8 mA
XCREF ibias vss cap_cmim w=20u l=20u

* pre-amplifier, keeps the divider's load small
XM1 an in_p tail1 vss sg13_lv_nmos w=8u l=0.13u ng=4
XM2 ap in_n tail1 vss sg13_lv_nmos w=8u l=0.13u ng=4
XR1 vdd ap vss rppd w=2u l=3u b=0
XR2 vdd an vss rppd w=2u l=3u b=0

* output stage
XM3 on ap tail2 vss sg13_lv_nmos w=30u l=0.13u ng=12
XM4 op an tail2 vss sg13_lv_nmos w=30u l=0.13u ng=12
XR3 vdd op vss rppd w=4u l=2u b=0 $ about 140 ohm
XR4 vdd on vss rppd w=4u l=2u b=0

* wiring
XRP1 op out_p Rparasitic r=3
XRP2 on out_n Rparasitic r=3
XCP1 ap vss cparasitic c=5f
XCP2 an vss cparasitic c=5f
XCP3 op vss cparasitic c=10f
XCP4 on vss cparasitic c=10f
.ends outbuf
