* reference receiver, AC-coupled self-biased inverter into a CMOS chain
.subckt refbuf ref_in ref vdd vss

* input coupling and self-bias
XCI ref_in a cap_cmim w=20u l=20u $ 600 fF coupling
XRF a o1 vss rppd w=0.5u l=200u b=0 $ about 100 kohm self-bias, corner near 2.6 MHz
XCA a vss cparasitic c=5f

* first stage, long channel to keep its class-A current low
XM1P o1 a vdd vdd sg13_lv_pmos w=2u l=0.5u $ long channel, 20 uA class A
XM1N o1 a vss vss sg13_lv_nmos w=1u l=0.5u

* squaring chain
XM2P o2 o1 vdd vdd sg13_lv_pmos w=1u l=0.13u $ small second stage
XM2N o2 o1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XB3 ref o2 vdd vss sg13g2_buf_2
XCO ref vss cparasitic c=5f
.ends refbuf
