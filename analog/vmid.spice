* mid-supply follower for the filter hold
.subckt vmid en vmid vdd vss

* enable inverter
XMI1 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMI2 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u

* vdd/2 tap
XRT vdd tap vss rppd w=0.5u l=190u b=0 $ about 100 kohm, 6 uA tap
XRB tap tbot vss rppd w=0.5u l=190u b=0
XMTS tbot en vss vss sg13_lv_nmos w=2u l=0.13u
XCT tap vss cap_cmim w=10u l=10u

* bias, about 10 uA
XRBI vdd nbr vss rppd w=0.5u l=140u b=0 $ about 75 kohm, 10 uA bias
XMBS nbr en nb vss sg13_lv_nmos w=2u l=0.13u
XMBD nb nb vss vss sg13_lv_nmos w=2u l=1u
XMBO nb enb vss vss sg13_lv_nmos w=1u l=0.13u

* input stage
XMT t nb vss vss sg13_lv_nmos w=2u l=1u $ 10 uA tail
XM1 m1 vmid t vss sg13_lv_nmos w=8u l=1u $ 8u/1u pair, low offset
XM2 o1 tap t vss sg13_lv_nmos w=8u l=1u
XM3 m1 m1 vdd vdd sg13_lv_pmos w=4u l=1u $ 1u-long mirror
XM4 o1 m1 vdd vdd sg13_lv_pmos w=4u l=1u
XMOF o1 en vdd vdd sg13_lv_pmos w=1u l=0.13u

* output stage, 100 uA class A
* The Miller capacitor is large because C1 of the filter hangs on the output while hold is high.
XM5 vmid o1 vdd vdd sg13_lv_pmos w=8u l=0.26u m=4 $ 100 uA class A source
XM6 vmid nb vss vss sg13_lv_nmos w=2u l=1u m=10 $ 100 uA sink
XCC o1 cz cap_cmim w=50u l=50u $ 3.7 pF Miller
XRZ cz vmid vss rppd w=1u l=4u b=0 $ 1 kohm zero
XCO vmid vss cparasitic c=20f
.ends vmid
