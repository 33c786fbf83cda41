* Switched capacitor bank on the primary and mode switch on the secondary
.subckt bank p_p p_n s_p s_n b0 b1 b2 b3 b4 mode vdd vss

* mid-supply rest level for open bank switches
XRM1 vdd vm vss rppd w=0.5u l=100u b=0 $ 52k, 12 uA
XRM2 vm vss vss rppd w=0.5u l=100u b=0
XCM vm vss cap_cmim w=20u l=20u

* Binary bank. Unit 11 fF a side (5.5 fF differential) with a 4 um switch, Q_on about 30 at 7.7 GHz.
* An open switch rests at vm rather than vdd, so its drain stays under 1.32 V above the grounded gate.
* The rest level comes through 52k of rppd ahead of the enable device, because a bare MOS
* pull-up rectifies the swing and lifts the drains by 0.4 V.

* bit 0, weight 1
XIN0 bn0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XIP0 bn0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XBN0 bb0 bn0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XBP0 bb0 bn0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XCP0 p_p xp0 cap_cmim w=2.71u l=2.71u m=1
XCN0 p_n xn0 cap_cmim w=2.71u l=2.71u m=1
XS0 xp0 bb0 xn0 vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XDP0 xp0 bb0 vss vss sg13_lv_nmos w=0.3u l=0.5u
XDN0 xn0 bb0 vss vss sg13_lv_nmos w=0.3u l=0.5u
XUP0 xp0 up0 vss rppd w=0.5u l=100u b=0
XEP0 up0 bn0 vm vss sg13_lv_nmos w=0.5u l=0.13u
XUN0 xn0 un0 vss rppd w=0.5u l=100u b=0
XEN0 un0 bn0 vm vss sg13_lv_nmos w=0.5u l=0.13u

* bit 1, weight 2
XIN1 bn1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XIP1 bn1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XBN1 bb1 bn1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XBP1 bb1 bn1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XCP1 p_p xp1 cap_cmim w=2.71u l=2.71u m=2
XCN1 p_n xn1 cap_cmim w=2.71u l=2.71u m=2
XS1 xp1 bb1 xn1 vss sg13_lv_nmos w=4u l=0.13u ng=2 m=2
XDP1 xp1 bb1 vss vss sg13_lv_nmos w=0.3u l=0.5u
XDN1 xn1 bb1 vss vss sg13_lv_nmos w=0.3u l=0.5u
XUP1 xp1 up1 vss rppd w=0.5u l=100u b=0
XEP1 up1 bn1 vm vss sg13_lv_nmos w=0.5u l=0.13u
XUN1 xn1 un1 vss rppd w=0.5u l=100u b=0
XEN1 un1 bn1 vm vss sg13_lv_nmos w=0.5u l=0.13u

* bit 2, weight 4
XIN2 bn2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XIP2 bn2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XBN2 bb2 bn2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XBP2 bb2 bn2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XCP2 p_p xp2 cap_cmim w=2.71u l=2.71u m=4
XCN2 p_n xn2 cap_cmim w=2.71u l=2.71u m=4
XS2 xp2 bb2 xn2 vss sg13_lv_nmos w=4u l=0.13u ng=2 m=4
XDP2 xp2 bb2 vss vss sg13_lv_nmos w=0.3u l=0.5u
XDN2 xn2 bb2 vss vss sg13_lv_nmos w=0.3u l=0.5u
XUP2 xp2 up2 vss rppd w=0.5u l=100u b=0
XEP2 up2 bn2 vm vss sg13_lv_nmos w=0.5u l=0.13u
XUN2 xn2 un2 vss rppd w=0.5u l=100u b=0
XEN2 un2 bn2 vm vss sg13_lv_nmos w=0.5u l=0.13u

* bit 3, weight 8
XIN3 bn3 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XIP3 bn3 b3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XBN3 bb3 bn3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XBP3 bb3 bn3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XCP3 p_p xp3 cap_cmim w=2.71u l=2.71u m=8
XCN3 p_n xn3 cap_cmim w=2.71u l=2.71u m=8
XS3 xp3 bb3 xn3 vss sg13_lv_nmos w=4u l=0.13u ng=2 m=8
XDP3 xp3 bb3 vss vss sg13_lv_nmos w=0.3u l=0.5u
XDN3 xn3 bb3 vss vss sg13_lv_nmos w=0.3u l=0.5u
XUP3 xp3 up3 vss rppd w=0.5u l=100u b=0
XEP3 up3 bn3 vm vss sg13_lv_nmos w=0.5u l=0.13u
XUN3 xn3 un3 vss rppd w=0.5u l=100u b=0
XEN3 un3 bn3 vm vss sg13_lv_nmos w=0.5u l=0.13u

* bit 4, weight 16
XIN4 bn4 b4 vss vss sg13_lv_nmos w=0.5u l=0.13u
XIP4 bn4 b4 vdd vdd sg13_lv_pmos w=1u l=0.13u
XBN4 bb4 bn4 vss vss sg13_lv_nmos w=0.5u l=0.13u
XBP4 bb4 bn4 vdd vdd sg13_lv_pmos w=1u l=0.13u
XCP4 p_p xp4 cap_cmim w=2.71u l=2.71u m=16
XCN4 p_n xn4 cap_cmim w=2.71u l=2.71u m=16
XS4 xp4 bb4 xn4 vss sg13_lv_nmos w=4u l=0.13u ng=2 m=16
XDP4 xp4 bb4 vss vss sg13_lv_nmos w=0.3u l=0.5u
XDN4 xn4 bb4 vss vss sg13_lv_nmos w=0.3u l=0.5u
XUP4 xp4 up4 vss rppd w=0.5u l=100u b=0
XEP4 up4 bn4 vm vss sg13_lv_nmos w=0.5u l=0.13u
XUN4 xn4 un4 vss rppd w=0.5u l=100u b=0
XEN4 un4 bn4 vm vss sg13_lv_nmos w=0.5u l=0.13u

* mode control
XMIN moden mode vss vss sg13_lv_nmos w=0.5u l=0.13u
XMIP moden mode vdd vdd sg13_lv_pmos w=1u l=0.13u
XMBN modeb moden vss vss sg13_lv_nmos w=1u l=0.13u
XMBP modeb moden vdd vdd sg13_lv_pmos w=2u l=0.13u

* Mode switch. The gate resistor lets the gate follow the secondary's common mode, so
* Cgs and Cgd of the open switch sit in series across the secondary instead of to ground.
XSW s_p gsw s_n vss sg13_lv_nmos w=300u l=0.13u ng=100 $ Ron about 2.2 ohm
XRG modeb gsw vss rppd w=0.5u l=20u b=0 $ 10k

* Open switch rests at 0.63 vdd, so Vgs stays under -0.2 V and the drain under 1.32 V
* at the largest secondary swing. The divider is cut when the switch closes.
XPE top mode vdd vdd sg13_lv_pmos w=4u l=0.13u
XRS1 top vsec vss rppd w=0.5u l=36u b=0
XRS2 vsec vss vss rppd w=0.5u l=64u b=0
XCS vsec vss cap_cmim w=20u l=20u
XRUP s_p vsec vss rppd w=0.5u l=40u b=0 $ 21k, light load on the secondary
XRUN s_n vsec vss rppd w=0.5u l=40u b=0
XSDP s_p modeb vss vss sg13_lv_nmos w=1u l=0.13u
XSDN s_n modeb vss vss sg13_lv_nmos w=1u l=0.13u

* Secondary capacitance, with Cc it places the clamped mode 1.6 above the open one
XCSEC s_p s_n cap_cmim w=5.7u l=5.7u $ 50 fF
.ends bank
