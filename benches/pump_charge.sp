pump charge against pulse width with the feedback held off lock for twenty reference cycles
.include header.spice
.include cells.spice
.include params.spice
* The feedback sits hold away from the locked skew in every cycle. Code bits, vs, hold and free come from Python.
.param tskew=88p period=4.16667n tedge=1.5n

* supply and controls
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vlo lo 0 0
Vc0 c0 0 {c0*vdd}
Vc1 c1 0 {c1*vdd}
Vc2 c2 0 {c2*vdd}
Vc3 c3 0 {c3*vdd}
Vc4 c4 0 {c4*vdd}
Vc5 c5 0 {c5*vdd}
Vfu fus 0 0
Rfu fus fu 1k
Vfd fds 0 0
Rfd fds fd 1k

* detector held in reset through the operating point, enabled before the first compared edge
Vpe pes 0 pulse(0 {vdd} 0.1n 50p 50p 1u 2u)
Rpe pes pen 1k

* reference through 50 ohm into the receiver, feedback from kit-cell drivers
* The reference repeats its first cycle from tedge on, so every cycle sees the same edges.
Vref rs 0 pwl(0 {vdd/2} 50p {vdd/2} 100p 0 {tedge} 0 {tedge+50p} {vdd}
+ {tedge+period/2} {vdd} {tedge+period/2+50p} 0 {tedge+period} 0) r={tedge}
Rref rs ref_in 50
Xrb ref_in ref vdd 0 refbuf
Vfb fs 0 pulse(0 {vdd} {tedge+tskew+hold} 50p 50p {period/2-50p} {period})
Rfb fs fb_in 50
Xfd1 fbm fb_in vdd 0 sg13g2_buf_1
Xfd2 fb fbm vdd 0 sg13g2_buf_2

* detector, pump with its bias, filter pulled towards vs through 1 kohm as in the static phase error deck,
* or with free=1 let go at 1 ns, so vtune moves with the charge as in the loop
Xbias en lo ib_core ib_diva ib_divb ib_c2c ib_buf iref vdd 0 bias
Xpfd ref fb pen fu fd up dn wide vdd 0 pfd
Xcp up dn c0 c1 c2 c3 c4 c5 iref vout vdd 0 cp
Vam vout vt 0
Xlpf vt vint lo vmid 0 lpf
Vmid vmid 0 {vs}
Vs vs 0 {vs}
Rs vs vs_hold 1k
Sfree vs_hold vt free_on 0 let_go
Vfree free_on 0 pwl(0 1 1n 1 1.01n {1-free})
.model let_go sw vt=0.5 vh=0.01 ron=1m roff=1e12

* loads on the bias outputs
XLC ib_core ib_core vdd vdd sg13_lv_pmos w=4u l=1u m=5
XLA ib_diva ib_diva 0 0 sg13_lv_nmos w=2u l=1u m=5
XLB ib_divb ib_divb 0 0 sg13_lv_nmos w=2u l=1u m=5
XLD ib_c2c ib_c2c 0 0 sg13_lv_nmos w=2u l=1u m=5
XLE ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=1u m=5

.option method=trap reltol=1e-4 noopiter gminsteps=0
.control
set num_threads=1
op
let supply = v(vdd)
set vsupply = "$&supply"

* pump currents, forced with the detector disabled and vtune held hard
alter rs = 1
alter vfu dc = $vsupply
op
let current = i(vam)
echo up_current = $&current
alter vfu dc = 0
alter vfd dc = $vsupply
op
let current = -i(vam)
echo dn_current = $&current
alter vfd dc = 0
alter rs = 1k

* twenty reference cycles after tedge, charge per cycle from i(vam) in the waveforms
tran 10p 89n 0 20p
wrdata pump_charge.dat v(ref) v(fb) v(up) v(dn) i(vam) v(vout) v(xcp.dump) v(xcp.sp) v(xcp.sn) v(xcp.vbp)
.endc
.end
