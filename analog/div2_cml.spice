* CML master-slave divider by 2, AC-coupled clock input
.subckt div2_cml ck_p ck_n q_p q_n ibias vdd vss

* bias reference
XMREF ibias ibias vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ 50 uA sets clock-pair gate bias
XCREF ibias vss cap_cmim w=20u l=20u $ quiet node under rppd ripple

* clock coupling and gate bias
XCCP ck_p gp cap_cmim w=13u l=13u $ 250 fF, about 5x the gate load
XCCN ck_n gn cap_cmim w=13u l=13u
XRBP ibias gp vss rppd w=0.5u l=20u b=0 $ about 10k, high-pass corner near 60 MHz
XRBN ibias gn vss rppd w=0.5u l=20u b=0

* master latch, tracks while gp is high
XM1 mn qn sm1 vss sg13_lv_nmos w=10u l=0.13u ng=4 $ track pair
XM2 mp qp sm1 vss sg13_lv_nmos w=10u l=0.13u ng=4
XM3 mn mp sm2 vss sg13_lv_nmos w=16u l=0.13u ng=4 $ hold pair, wide for gain at ss and 125 C
XM4 mp mn sm2 vss sg13_lv_nmos w=16u l=0.13u ng=4
XM5 sm1 gp vss vss sg13_lv_nmos w=9u l=0.13u ng=3 $ clock switch and mirror, 9x
XM6 sm2 gn vss vss sg13_lv_nmos w=9u l=0.13u ng=3
XR1 vdd mp vss rppd w=2u l=4.4u b=0 $ about 600 ohm
XR2 vdd mn vss rppd w=2u l=4.4u b=0

* slave latch, tracks while gn is high
XM7 qn mp ss1 vss sg13_lv_nmos w=10u l=0.13u ng=4
XM8 qp mn ss1 vss sg13_lv_nmos w=10u l=0.13u ng=4
XM9 qn qp ss2 vss sg13_lv_nmos w=16u l=0.13u ng=4
XM10 qp qn ss2 vss sg13_lv_nmos w=16u l=0.13u ng=4
XM11 ss1 gn vss vss sg13_lv_nmos w=9u l=0.13u ng=3
XM12 ss2 gp vss vss sg13_lv_nmos w=9u l=0.13u ng=3
XR3 vdd qp vss rppd w=2u l=4.4u b=0
XR4 vdd qn vss rppd w=2u l=4.4u b=0

* outputs and wiring
* The kit's Rparasitic written out (same value, res_rpara and tc1), because signoff 1.6c does not
* take Rparasitic for a kit device.
RQP qp q_p r={5*res_rpara} tc1=0.00353
RQN qn q_n r={5*res_rpara} tc1=0.00353
XCP1 mp vss cparasitic c=4f
XCP2 mn vss cparasitic c=4f
XCP3 q_p vss cparasitic c=8f
XCP4 q_n vss cparasitic c=8f
XCP5 gp vss cparasitic c=3f
XCP6 gn vss cparasitic c=3f
.ends div2_cml
