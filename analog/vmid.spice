* mid-supply follower for the filter hold
.subckt vmid en vmid vdd vss

* enable inverter
XMI1 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMI2 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u

* vdd/2 tap
XRT vdd tap vss rppd w=0.5u l=190u b=0
XRB tap tbot vss rppd w=0.5u l=190u b=0
XMTS tbot en vss vss sg13_lv_nmos w=2u l=0.13u
XCT tap vss cap_cmim w=10u l=10u

* bias, about 10 uA
XRBI vdd nbr vss rppd w=0.5u l=140u b=0
XMBS nbr en nb vss sg13_lv_nmos w=2u l=0.13u
XMBD nb nb vss vss sg13_lv_nmos w=2u l=1u
XMBO nb enb vss vss sg13_lv_nmos w=1u l=0.13u

* input stage
XMT t nb vss vss sg13_lv_nmos w=2u l=1u
XM1 m1 vmid t vss sg13_lv_nmos w=8u l=1u
XM2 o1 tap t vss sg13_lv_nmos w=8u l=1u
XM3 m1 m1 vdd vdd sg13_lv_pmos w=4u l=1u
XM4 o1 m1 vdd vdd sg13_lv_pmos w=4u l=1u
XMOF o1 en vdd vdd sg13_lv_pmos w=1u l=0.13u

* output stage, 100 uA class A
* The Miller capacitor is large because C1 of the filter hangs on the output while hold is high.
XM5 vmid o1 vdd vdd sg13_lv_pmos w=8u l=0.26u m=4
XM6 vmid nb vss vss sg13_lv_nmos w=2u l=1u m=10
XCC o1 cz cap_cmim w=50u l=50u
XRZ cz vmid vss rppd w=1u l=4u b=0
XCO vmid vss cparasitic c=20f
.ends vmid
