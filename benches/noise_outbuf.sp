output buffer noise at its crossing, inputs balanced at divider A's common mode, serializer load
.include header.spice
.include cells.spice
.include params.spice
.option method=trap

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vmode mode 0 {vdd*mode}

* divider A's outputs at their common mode
Vinp in_p 0 dc {vcm} ac 0.5
Vinn in_n 0 dc {vcm} ac -0.5

* bias, its other outputs loaded by diodes
Xbias en mode ib_core ib_diva ib_divb ib_c2c ib_buf iref vdd 0 bias
XLC ib_core ib_core vdd vdd sg13_lv_pmos w=4u l=1u m=5
XLA ib_diva ib_diva 0 0 sg13_lv_nmos w=2u l=1u m=5
XLB ib_divb ib_divb 0 0 sg13_lv_nmos w=2u l=1u m=5
XLD ib_c2c ib_c2c 0 0 sg13_lv_nmos w=2u l=1u m=5
XMiref iref iref 0 0 sg13_lv_nmos w=2u l=2u m=4

* buffer into the serializer behind a 200 um wire
Xout in_p in_n out_p out_n ib_buf vdd 0 outbuf
XRPop out_p ser_p Rparasitic r=40
XRPon out_n ser_n Rparasitic r=40
XCPwp out_p 0 cparasitic c=30f
XCPwn out_n 0 cparasitic c=30f
XCPsp ser_p 0 cparasitic c=150f
XCPsn ser_n 0 cparasitic c=150f

.control
set num_threads=1
op
noise v(out_p, out_n) Vinp dec 10 1e3 1e11 1
setplot noise1
set filetype=ascii
write noise_outbuf.raw
.endc
.end
