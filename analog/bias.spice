* beta-multiplier bias with start-up, and the vdd/R reference for the pump and the output buffer
.subckt bias en mode ib_core ib_diva ib_divb ib_c2c ib_buf iref vdd vss

* enable inverter
XMI1 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMI2 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u

* beta multiplier, 10 uA a branch
XMN1 gn gn vss vss sg13_lv_nmos w=2u l=1u $ 10 uA in moderate inversion
XMN2 gp gn src vss sg13_lv_nmos w=2u l=1u m=4 $ four times XMN1
XRS src vss vss rppd w=1u l=38u b=0 $ about 10 kohm, sets 10 uA
XMP1 gn gp vdd vdd sg13_lv_pmos w=4u l=1u $ 1:1 mirror
XMP2 gp gp vdd vdd sg13_lv_pmos w=4u l=1u
XCN gn vss cparasitic c=10f
XCP gp vss cparasitic c=10f

* disable and start-up
* The weak pull-up keeps the kick on until the multiplier's own gate voltage pulls it down.
XMEP gp en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMEN gn enb vss vss sg13_lv_nmos w=1u l=0.13u
XMS1 kick vss vdd vdd sg13_lv_pmos w=0.5u l=10u $ weak pull-up, under 1 uA
XMS2 kick gn vss vss sg13_lv_nmos w=2u l=0.5u
XMS3 kick enb vss vss sg13_lv_nmos w=1u l=0.13u
XMS4 gp kick gn vss sg13_lv_nmos w=1u l=0.5u $ kick into the multiplier

* core tail reference, sinks 50 uA
XMNC ib_core gn vss vss sg13_lv_nmos w=2u l=1u m=5 $ 5x XMN1, 50 uA sink

* mode inverter
XMI3 modeb mode vdd vdd sg13_lv_pmos w=1u l=0.13u
XMI4 modeb mode vss vss sg13_lv_nmos w=0.5u l=0.13u

* divider and converter references, 50 uA each in the high mode, 5 uA units
* The low mode drops the switched legs. Divider A then keeps 20 uA, divider B 25 uA and the
* converter 30 uA, about the least that keeps divider B dividing at the slow corner.
XMPA ib_diva gp vdd vdd sg13_lv_pmos w=2u l=1u m=4 $ half-width units of XMP2
XMPB ib_divb gp vdd vdd sg13_lv_pmos w=2u l=1u m=5
XMPC ib_c2c gp vdd vdd sg13_lv_pmos w=2u l=1u m=6

* high-mode legs, switched in the drain so the mirror keeps its source and gate
XMPA2 leg_a gp vdd vdd sg13_lv_pmos w=2u l=1u m=6
XMPB2 leg_b gp vdd vdd sg13_lv_pmos w=2u l=1u m=5
XMPC2 leg_c gp vdd vdd sg13_lv_pmos w=2u l=1u m=4
XMSA ib_diva modeb leg_a vdd sg13_lv_pmos w=2u l=0.13u
XMSB ib_divb modeb leg_b vdd sg13_lv_pmos w=2u l=0.13u
XMSC ib_c2c modeb leg_c vdd sg13_lv_pmos w=2u l=0.13u

* vdd/2 tap
XRL1 vdd vq vss rppd w=0.5u l=190u b=0 $ about 100 kohm, 6 uA ladder
XRL2 vq lbot vss rppd w=0.5u l=190u b=0
XMLS lbot en vss vss sg13_lv_nmos w=2u l=0.13u

* OTA forcing vdd/2 across the reference resistor
XMT ot gn vss vss sg13_lv_nmos w=2u l=1u $ 10 uA tail
XMA oa vs ot vss sg13_lv_nmos w=4u l=1u $ 4u/1u pair
XMB pr vq ot vss sg13_lv_nmos w=4u l=1u
XMLA oa oa vdd vdd sg13_lv_pmos w=4u l=2u $ long load for gain
XMLB pr oa vdd vdd sg13_lv_pmos w=4u l=2u
XCC pr vdd cap_cmim w=30u l=30u $ about 1.35 pF, dominant pole under the mirror pole at XMLA

* reference resistor, ten quarters of the filter resistor
XMX vs pr vdd vdd sg13_lv_pmos w=8u l=1u $ drives the reference resistor
XRR1 vs rr1 vss rppd w=1u l=7.86u b=0 $ quarter of the filter R, 2.07 kohm
XRR2 rr1 rr2 vss rppd w=1u l=7.86u b=0
XRR3 rr2 rr3 vss rppd w=1u l=7.86u b=0
XRR4 rr3 rr4 vss rppd w=1u l=7.86u b=0
XRR5 rr4 rr5 vss rppd w=1u l=7.86u b=0
XRR6 rr5 rr6 vss rppd w=1u l=7.86u b=0
XRR7 rr6 rr7 vss rppd w=1u l=7.86u b=0
XRR8 rr7 rr8 vss rppd w=1u l=7.86u b=0
XRR9 rr8 rr9 vss rppd w=1u l=7.86u b=0
XRR10 rr9 vss vss rppd w=1u l=7.86u b=0

* pump reference out, sources about 29 uA
XMPO iref pr vdd vdd sg13_lv_pmos w=8u l=1u $ copy of XMX, about 29 uA
XMPEN pr en vdd vdd sg13_lv_pmos w=1u l=0.13u

* output buffer reference, about 25 uA in the low mode and 50 uA in the high mode
* The buffer's swing is its current times rppd loads, so its current is copied from the vdd/2
* reference rather than the beta multiplier, which falls as R rises.
XMPD ib_buf pr vdd vdd sg13_lv_pmos w=7u l=1u $ 7/8 of XMX, about 25 uA
XMPD2 leg_d pr vdd vdd sg13_lv_pmos w=7u l=1u $ high-mode leg, another 25 uA
XMSD ib_buf modeb leg_d vdd sg13_lv_pmos w=2u l=0.13u
.ends bias
