divider by 5 or 8 from a forced start state
.include header.spice
.include cells.spice
.include params.spice
* gmin stepping fails on the balanced latches and floating TSPC nodes, source stepping does not
.option method=trap gminsteps=0

VDD vdd 0 {vdd}
VS sel8 0 {sel8*vdd}

* clock through a kit inverter, 30 ps source edges behind 50 ohm
VCK src 0 pulse(0 {vdd} 0 30p 30p {0.5/fin-30p} {1/fin})
RCK src ckb 50
XDRV clk ckb vdd 0 sg13g2_inv_2

XD clk sel8 fb vdd 0 div58

* phase detector clock pin
XFF ffq ffqn fb ffqn vdd vdd 0 sg13g2_dfrbp_1
XCFB fb 0 cparasitic c=10f

* start state of both dividers, s1 to s3 given as 0 or 1
.if (s1 > 0.5)
.ic v(xd.qb1)=1.2 v(xd.t1b)=1.2
.else
.ic v(xd.qb1)=0 v(xd.t1b)=0
.endif
.if (s2 > 0.5)
.ic v(xd.qb2)=1.2 v(xd.t2b)=1.2
.else
.ic v(xd.qb2)=0 v(xd.t2b)=0
.endif
.if (s3 > 0.5)
.ic v(xd.qb3)=1.2 v(xd.t3b)=1.2
.else
.ic v(xd.qb3)=0 v(xd.t3b)=0
.endif

.tran {0.02/fin} {tstop} 0 {1/(50*fin)}

.control
set num_threads=1
run
wrdata div58.txt v(clk) v(fb)
* quit here, because batch mode would run the analysis a second time
quit
.endc
.end
