* CML to rail-to-rail converter
.subckt cml2cmos in_p in_n out ibias vdd vss

* tail mirror
XMREF ibias ibias vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMT tail ibias vss vss sg13_lv_nmos w=8u l=0.13u ng=2 $ 4x, 200 uA

* pair with mirror load
XM1 d1 in_n tail vss sg13_lv_nmos w=4u l=0.13u ng=2
XM2 a in_p tail vss sg13_lv_nmos w=4u l=0.13u ng=2
XM3 d1 d1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XM4 a d1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1

* inverters to the rails
XP1 b a vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ threshold raised, centres the duty
XN1 b a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
XI2 out b vdd vss sg13g2_inv_2

XCP1 a vss cparasitic c=2f
XCP2 out vss cparasitic c=5f
.ends cml2cmos
