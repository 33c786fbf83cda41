* second-order loop filter with hold switch to vmid
.subckt lpf vtune vint hold vmid vss

* R, four segments shared in size with the pump reference resistor
XR1 vtune r1 vss rppd w=1u l=7.86u b=0 $ 2.07 kohm each, 8.3 kohm in all
XR2 r1 r2 vss rppd w=1u l=7.86u b=0
XR3 r2 r3 vss rppd w=1u l=7.86u b=0
XR4 r3 vint vss rppd w=1u l=7.86u b=0

* C1 40 pF
XC1A vint vss cap_cmim w=81.6u l=81.6u $ 10 pF each, 40 pF in all
XC1B vint vss cap_cmim w=81.6u l=81.6u
XC1C vint vss cap_cmim w=81.6u l=81.6u
XC1D vint vss cap_cmim w=81.6u l=81.6u

* C2 2.6 pF
XC2 vtune vss cap_cmim w=41.6u l=41.6u $ 2.6 pF

* hold switch
* NMOS only, because the port list has no vdd for the inverted hold a PMOS would need.
XMH vint hold vmid vss sg13_lv_nmos w=160u l=0.13u ng=40 $ wide, because its gate drive at 0.6 V is only about 0.15 V over threshold
XCW vtune vss cparasitic c=20f
XCI vint vss cparasitic c=20f
.ends lpf
