pump up and down currents at three tune voltages, nominal code
.include header.spice
.include cells.spice
.include params.spice
* With one side forced, the idle half of the pump rails, and the 1 Tohm shunt on every node
* keeps the DC sweep's matrix from going singular there.
.option method=trap rshunt=1e12

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vlo lo 0 0
Vc0 c0 0 {vdd*c0}
Vc1 c1 0 {vdd*c1}
Vc2 c2 0 {vdd*c2}
Vc3 c3 0 {vdd*c3}
Vc4 c4 0 {vdd*c4}
Vc5 c5 0 {vdd*c5}
Vup ups 0 0
Rup ups up 1k
Vdn dns 0 0
Rdn dns dn 1k
Xbias en lo ib_core ib_diva ib_divb ib_c2c ib_buf iref vdd 0 bias
Xcp up dn c0 c1 c2 c3 c4 c5 iref vout vdd 0 cp
Vam vout vt 0
Vt vt 0 0.6
XLC ib_core ib_core vdd vdd sg13_lv_pmos w=4u l=1u m=5
XLA ib_diva ib_diva 0 0 sg13_lv_nmos w=2u l=1u m=5
XLB ib_divb ib_divb 0 0 sg13_lv_nmos w=2u l=1u m=5
XLD ib_c2c ib_c2c 0 0 sg13_lv_nmos w=2u l=1u m=5
XLE ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=1u m=5

.control
set num_threads=1
op
let supply = v(vdd)
set vsupply = "$&supply"

alter vup dc = $vsupply
dc vt 0.35 0.85 0.25
meas dc up_35 find i(vam) at=0.35
meas dc up_60 find i(vam) at=0.6
meas dc up_85 find i(vam) at=0.85

alter vup dc = 0
alter vdn dc = $vsupply
dc vt 0.35 0.85 0.25
meas dc dn_35 find i(vam) at=0.35
meas dc dn_60 find i(vam) at=0.6
meas dc dn_85 find i(vam) at=0.85
.endc
.end
