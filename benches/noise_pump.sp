pump output noise, both halves on, vtune held at the lock point
.include header.spice
.include cells.spice
.include params.spice
.option method=trap

* supply and codes
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vmode mode 0 {vdd}
Vc0 c0 0 {vdd*c0}
Vc1 c1 0 {vdd*c1}
Vc2 c2 0 {vdd*c2}
Vc3 c3 0 {vdd*c3}
Vc4 c4 0 {vdd*c4}
Vc5 c5 0 {vdd*c5}

* both halves conducting, as during the detector's reset overlap
Vup ups 0 {vdd}
Rup ups up 1k
Vdn dns 0 {vdd}
Rdn dns dn 1k

* bias and pump, the other bias outputs loaded by diodes
Xbias en mode ib_core ib_diva ib_divb ib_c2c ib_buf iref vdd 0 bias
Xcp up dn c0 c1 c2 c3 c4 c5 iref vout vdd 0 cp
XLC ib_core ib_core vdd vdd sg13_lv_pmos w=4u l=1u m=5
XLA ib_diva ib_diva 0 0 sg13_lv_nmos w=2u l=1u m=5
XLB ib_divb ib_divb 0 0 sg13_lv_nmos w=2u l=1u m=5
XLD ib_c2c ib_c2c 0 0 sg13_lv_nmos w=2u l=1u m=5
XLE ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=1u m=5

* vtune held, output current probed
Vam vout vt 0
Vt vt 0 dc {vtune} ac 1
Hout out 0 Vam 1

.control
set num_threads=1
op
let net_ua = i(vam) * 1e6
print net_ua
noise v(out) Vt dec 10 1e3 1e10 1
setplot noise1
set filetype=ascii
write noise_pump.raw
.endc
.end
