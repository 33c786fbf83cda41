* Switched capacitor bank on the primary and mode switch on the secondary
.subckt bank p_p p_n s_p s_n b0 b1 b2 b3 b4 mode vdd vss

* mid-supply rest level for open bank switches
XRM1 vdd vm vss rppd w=0.5u l=100u b=0 $ 52k, 12 uA
XRM2 vm vss vss rppd w=0.5u l=100u b=0
XCM vm vss cap_cmim w=20u l=20u

* Binary bank, 12.2 fF units (2.85 um MIM) with 4 um switches. Each unit group has its own
* switch nodes and one rhigh rest head a side of g 16 um segments for g units, so every unit
* carries the same load on its node and the steps scale with weight. The heads sit on a rest
* line per bit, at vm while open (the drain stays under 1.32 V above the grounded gate) and at
* ground while closed (full gate drive). The p and n heads share the line, so it stays quiet.
* Every unit also has a hold on its n node, on with its switch, and the closed switch ties the p
* node to it. The primary's common mode falls by about 0.1 V as the oscillator starts, and through
* the heads alone the closed nodes of bit 4 took tens of nanoseconds to come back from 0.07 V under
* ground.

* bit 0, weight 1
XIN0 bn0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XIP0 bn0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XBN0 bb0 bn0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XBP0 bb0 bn0 vdd vdd sg13_lv_pmos w=1u l=0.13u
* group of one unit
XCP0 p_p xp0 cap_cmim w=2.85u l=2.85u m=1
XCN0 p_n xn0 cap_cmim w=2.85u l=2.85u m=1
XS0 xp0 bb0 xn0 vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XDN0 xn0 bb0 vss vss sg13_lv_nmos w=0.15u l=0.35u m=1 $ about 7.5k at tt while closed, 20 pA open
XHP0 xp0 r0 vss rhigh w=0.5u l=16u b=0
XHN0 xn0 r0 vss rhigh w=0.5u l=16u b=0
XLP0 r0 bb0 vm vdd sg13_lv_pmos w=1u l=0.13u $ rest line at vm while open
XLN0 r0 bb0 vss vss sg13_lv_nmos w=0.5u l=0.13u $ and at ground while closed

* bit 1, weight 2
XIN1 bn1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XIP1 bn1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XBN1 bb1 bn1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XBP1 bb1 bn1 vdd vdd sg13_lv_pmos w=1u l=0.13u
* group a of one unit
XCP1a p_p xp1a cap_cmim w=2.85u l=2.85u m=1
XCN1a p_n xn1a cap_cmim w=2.85u l=2.85u m=1
XS1a xp1a bb1 xn1a vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XDN1a xn1a bb1 vss vss sg13_lv_nmos w=0.15u l=0.35u m=1
XHP1a xp1a r1 vss rhigh w=0.5u l=16u b=0
XHN1a xn1a r1 vss rhigh w=0.5u l=16u b=0
* group b of one unit
XCP1b p_p xp1b cap_cmim w=2.85u l=2.85u m=1
XCN1b p_n xn1b cap_cmim w=2.85u l=2.85u m=1
XS1b xp1b bb1 xn1b vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XDN1b xn1b bb1 vss vss sg13_lv_nmos w=0.15u l=0.35u m=1
XHP1b xp1b r1 vss rhigh w=0.5u l=16u b=0
XHN1b xn1b r1 vss rhigh w=0.5u l=16u b=0
XLP1 r1 bb1 vm vdd sg13_lv_pmos w=1u l=0.13u $ rest line at vm while open
XLN1 r1 bb1 vss vss sg13_lv_nmos w=0.5u l=0.13u $ and at ground while closed

* bit 2, weight 4
XIN2 bn2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XIP2 bn2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XBN2 bb2 bn2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XBP2 bb2 bn2 vdd vdd sg13_lv_pmos w=1u l=0.13u
* group a of two units
XCP2a p_p xp2a cap_cmim w=2.85u l=2.85u m=2
XCN2a p_n xn2a cap_cmim w=2.85u l=2.85u m=2
XS2a xp2a bb2 xn2a vss sg13_lv_nmos w=4u l=0.13u ng=2 m=2
XDN2a xn2a bb2 vss vss sg13_lv_nmos w=0.15u l=0.35u m=2
XHP2a xp2a r2 vss rhigh w=0.5u l=16u b=1
XHN2a xn2a r2 vss rhigh w=0.5u l=16u b=1
* group b of two units
XCP2b p_p xp2b cap_cmim w=2.85u l=2.85u m=2
XCN2b p_n xn2b cap_cmim w=2.85u l=2.85u m=2
XS2b xp2b bb2 xn2b vss sg13_lv_nmos w=4u l=0.13u ng=2 m=2
XDN2b xn2b bb2 vss vss sg13_lv_nmos w=0.15u l=0.35u m=2
XHP2b xp2b r2 vss rhigh w=0.5u l=16u b=1
XHN2b xn2b r2 vss rhigh w=0.5u l=16u b=1
XLP2 r2 bb2 vm vdd sg13_lv_pmos w=1u l=0.13u $ rest line at vm while open
XLN2 r2 bb2 vss vss sg13_lv_nmos w=0.5u l=0.13u $ and at ground while closed

* bit 3, weight 8
XIN3 bn3 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XIP3 bn3 b3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XBN3 bb3 bn3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XBP3 bb3 bn3 vdd vdd sg13_lv_pmos w=1u l=0.13u
* group a of four units
XCP3a p_p xp3a cap_cmim w=2.85u l=2.85u m=4
XCN3a p_n xn3a cap_cmim w=2.85u l=2.85u m=4
XS3a xp3a bb3 xn3a vss sg13_lv_nmos w=4u l=0.13u ng=2 m=4
XDN3a xn3a bb3 vss vss sg13_lv_nmos w=0.15u l=0.35u m=4
XHP3a xp3a r3 vss rhigh w=0.5u l=16u b=3
XHN3a xn3a r3 vss rhigh w=0.5u l=16u b=3
* group b of four units
XCP3b p_p xp3b cap_cmim w=2.85u l=2.85u m=4
XCN3b p_n xn3b cap_cmim w=2.85u l=2.85u m=4
XS3b xp3b bb3 xn3b vss sg13_lv_nmos w=4u l=0.13u ng=2 m=4
XDN3b xn3b bb3 vss vss sg13_lv_nmos w=0.15u l=0.35u m=4
XHP3b xp3b r3 vss rhigh w=0.5u l=16u b=3
XHN3b xn3b r3 vss rhigh w=0.5u l=16u b=3
XLP3 r3 bb3 vm vdd sg13_lv_pmos w=1u l=0.13u $ rest line at vm while open
XLN3 r3 bb3 vss vss sg13_lv_nmos w=0.5u l=0.13u $ and at ground while closed

* bit 4, weight 16
XIN4 bn4 b4 vss vss sg13_lv_nmos w=0.5u l=0.13u
XIP4 bn4 b4 vdd vdd sg13_lv_pmos w=1u l=0.13u
XBN4 bb4 bn4 vss vss sg13_lv_nmos w=0.5u l=0.13u
XBP4 bb4 bn4 vdd vdd sg13_lv_pmos w=1u l=0.13u
* group a of eight units
XCP4a p_p xp4a cap_cmim w=2.85u l=2.85u m=8
XCN4a p_n xn4a cap_cmim w=2.85u l=2.85u m=8
XS4a xp4a bb4 xn4a vss sg13_lv_nmos w=4u l=0.13u ng=2 m=8
XDN4a xn4a bb4 vss vss sg13_lv_nmos w=0.15u l=0.35u m=8
XHP4a xp4a r4 vss rhigh w=0.5u l=16u b=7
XHN4a xn4a r4 vss rhigh w=0.5u l=16u b=7
* group b of eight units
XCP4b p_p xp4b cap_cmim w=2.85u l=2.85u m=8
XCN4b p_n xn4b cap_cmim w=2.85u l=2.85u m=8
XS4b xp4b bb4 xn4b vss sg13_lv_nmos w=4u l=0.13u ng=2 m=8
XDN4b xn4b bb4 vss vss sg13_lv_nmos w=0.15u l=0.35u m=8
XHP4b xp4b r4 vss rhigh w=0.5u l=16u b=7
XHN4b xn4b r4 vss rhigh w=0.5u l=16u b=7
XLP4 r4 bb4 vm vdd sg13_lv_pmos w=1u l=0.13u $ rest line at vm while open
XLN4 r4 bb4 vss vss sg13_lv_nmos w=0.5u l=0.13u $ and at ground while closed

* mode control
XMIN moden mode vss vss sg13_lv_nmos w=0.5u l=0.13u
XMIP moden mode vdd vdd sg13_lv_pmos w=1u l=0.13u
XMBN modeb moden vss vss sg13_lv_nmos w=1u l=0.13u
XMBP modeb moden vdd vdd sg13_lv_pmos w=2u l=0.13u

* Mode switch. The gate resistor lets the gate follow the secondary's common mode, so
* Cgs and Cgd of the open switch sit in series across the secondary instead of to ground.
XSW s_p gsw s_n vss sg13_lv_nmos w=450u l=0.13u ng=150 $ Ron 1.4 to 2.0 ohm, sets the high mode's start-up at code 31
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
.ends bank
