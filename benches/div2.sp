divider chain from the tank to the feedback clock
.include header.spice
.include cells.spice
.include params.spice
* gmin stepping fails on the balanced latches and floating TSPC nodes, source stepping does not
.option method=trap gminsteps=0

* supplies, one per block for its current
VA vdd_a 0 {vdd}
VB vdd_b 0 {vdd}
VO vdd_o 0 {vdd}
VC vdd_c 0 {vdd}
VD vdd_d 0 {vdd}
VL vdd_l 0 {vdd}
VS sel8 0 {sel8*vdd}
VM mode 0 {mode*vdd}

* bias block in the mode being run, each reference through a probe
Xbias vdd_l mode core iba_s ibb_s ibc_s ibo_s iref vdd_l 0 bias
VIA iba_s iba 0
VIB ibb_s ibb 0
VIC ibc_s ibc 0
VIO ibo_s ibo 0

* core and pump reference loads, their diodes as in the oscillator and the pump
XLC core core vdd_l vdd_l sg13_lv_pmos w=10u l=0.5u
XLI iref iref 0 0 sg13_lv_nmos w=2u l=2u m=4

* tank-like drive, 100 ohm per side
VTP tp 0 sin(0.6 {amp} {fin} 0 0 0)
VTN tn 0 sin(0.6 {amp} {fin} 0 0 180)
RTP tp ck_p 100
RTN tn ck_n 100

* chain
XA ck_p ck_n qa_p qa_n iba vdd_a 0 div2_cml_a
XB qa_p qa_n qb_p qb_n ibb vdd_b 0 div2_cml
XO qa_p qa_n o_p o_n ibo vdd_o 0 outbuf
XC qb_p qb_n c2c ibc vdd_c 0 cml2cmos
XD c2c sel8 fb vdd_d 0 div58

* serializer load, 200 um of M3 (about 18 ohm and 30 fF) in three sections, then 150 fF per side
XWP1 o_p w1p Rparasitic r=6
XWP2 w1p w2p Rparasitic r=6
XWP3 w2p l_p Rparasitic r=6
XWN1 o_n w1n Rparasitic r=6
XWN2 w1n w2n Rparasitic r=6
XWN3 w2n l_n Rparasitic r=6
XCW0P o_p 0 cparasitic c=5f
XCW1P w1p 0 cparasitic c=10f
XCW2P w2p 0 cparasitic c=10f
XCW0N o_n 0 cparasitic c=5f
XCW1N w1n 0 cparasitic c=10f
XCW2N w2n 0 cparasitic c=10f
XCLP l_p 0 cparasitic c=155f
XCLN l_n 0 cparasitic c=155f

* phase detector clock pin
XFF ffq ffqn fb ffqn vdd_l vdd_l 0 sg13g2_dfrbp_1
XCFB fb 0 cparasitic c=10f

* a simulated divider sits on its balanced point forever, so start it off balance
.ic v(xa.mp)=1.0 v(xa.mn)=0.95 v(xb.mp)=1.0 v(xb.mn)=0.95

.tran {0.2/fin} {tstop} 0 {1/(60*fin)}

.meas tran i_a avg i(VA) from={tsettle} to={tstop}
.meas tran i_b avg i(VB) from={tsettle} to={tstop}
.meas tran i_buf avg i(VO) from={tsettle} to={tstop}
.meas tran i_c2c avg i(VC) from={tsettle} to={tstop}
.meas tran i_div58 avg i(VD) from={tsettle} to={tstop}
.meas tran ib_a avg i(VIA) from={tsettle} to={tstop}
.meas tran ib_b avg i(VIB) from={tsettle} to={tstop}
.meas tran ib_buf avg i(VIO) from={tsettle} to={tstop}
.meas tran ib_c2c avg i(VIC) from={tsettle} to={tstop}

.control
set num_threads=1
run
wrdata chain.txt v(ck_p)-v(ck_n) v(qa_p)-v(qa_n) v(qb_p)-v(qb_n) v(c2c) v(fb) v(l_p)-v(l_n)
* quit here, because batch mode would run the analysis a second time
quit
.endc
.end
