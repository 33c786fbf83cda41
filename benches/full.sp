mobius-duplex whole loop in transistors from one band step off and a phase error, to settled lock
.include header.spice
.include cells.spice
.include params.spice

.option method=trap

* supply and static codes
Vsupply vdd 0 {vdd}
Vmode mode_src 0 {vdd*mode}
Rmode mode_src mode 1k
Vb0 b0_src 0 {vdd*b0}
Vb1 b1_src 0 {vdd*b1}
Vb2 b2_src 0 {vdd*b2}
Vb3 b3_src 0 {vdd*b3}
Vb4 b4_src 0 {vdd*b4}
Rb0 b0_src b0 1k
Rb1 b1_src b1 1k
Rb2 b2_src b2 1k
Rb3 b3_src b3 1k
Rb4 b4_src b4 1k
Vt0 t0_src 0 {vdd*t0}
Vt1 t1_src 0 {vdd*t1}
Vt2 t2_src 0 {vdd*t2}
Vt3 t3_src 0 {vdd*t3}
Rt0 t0_src t0 1k
Rt1 t1_src t1 1k
Rt2 t2_src t2 1k
Rt3 t3_src t3 1k
Vc0 c0_src 0 {vdd*c0}
Vc1 c1_src 0 {vdd*c1}
Vc2 c2_src 0 {vdd*c2}
Vc3 c3_src 0 {vdd*c3}
Vc4 c4_src 0 {vdd*c4}
Vc5 c5_src 0 {vdd*c5}
Rc0 c0_src c0 1k
Rc1 c1_src c1 1k
Rc2 c2_src c2 1k
Rc3 c3_src c3 1k
Rc4 c4_src c4 1k
Rc5 c5_src c5 1k
Vhold hold_src 0 0
Rhold hold_src hold 1k
Vbiasen en_src 0 {vdd}
Rbiasen en_src bias_en 1k
Vforce force_src 0 0
Rforceup force_src force_up 1k
Rforcedn force_src force_dn 1k

* The reference runs from the start so the receiver delay can be measured, and the
* detector stays disabled. Both are moved at the end of the open-loop part (see .control).
* The reference sits at mid-supply through the operating point and falls before its first
* edge, as in the ten-cycle bench.
Vrefstart ref_start 0 pwl(0 {vdd/2} 50p {vdd/2} 100p 0)
Vref ref_src ref_start pulse(0 {vdd} 1n 30p 30p {0.5/fref-30p} {1/fref})
Rref ref_src ref_in 50
Vpfden pfden_src 0 pulse(0 {vdd} 1 50p 50p 1 2)
Rpfden pfden_src pfd_en 1k

* settings read by the control block
.csparam topen={topen} phase_step={step} nominal={1/fref}

* the loop
Xpll ref_in out_p out_n ref fb wide vt_lo vt_hi b0 b1 b2 b3 b4 mode t0 t1 t2 t3
+ c0 c1 c2 c3 c4 c5 hold bias_en pfd_en force_up force_dn vdd 0 pll

* serializer load, 150 fF a side behind a 200 um wire
XRPop out_p ser_p Rparasitic r=40
XRPon out_n ser_n Rparasitic r=40
XCPwp out_p 0 cparasitic c=30f
XCPwn out_n 0 cparasitic c=30f
XCPsp ser_p 0 cparasitic c=150f
XCPsn ser_n 0 cparasitic c=150f

* control logic inputs
Xlref lref ref vdd 0 sg13g2_inv_1
Xlfb lfb fb vdd 0 sg13g2_inv_1
Xlwide lwide wide vdd 0 sg13g2_inv_1
Xllo llo vt_lo vdd 0 sg13g2_inv_1
Xlhi lhi vt_hi vdd 0 sg13g2_inv_1

* tune voltage preset
.ic v(xpll.vint)={vstart} v(xpll.vtune)={vstart} v(xpll.vtune_cp)={vstart}

* Kick: the oscillator bench's 60 ps current pulse from the operating point, so the tank
* starts as in the fit. An .ic on the tank offsets the varactor bias, which moved the
* frequency by 0.2 to 0.3 % from 12 to 20 ns (osc.sp, slow, high mode).
Ikick xpll.p_n xpll.p_p PULSE(0 {swing*4m} 10p 20p 20p 60p)
.tran 5p {tstop} 0 {tmax}

.save v(ref) v(fb) v(xpll.vtune) v(xpll.vint) i(vsupply) v(pfd_en) v(ref_src) v(vdd)
.control
set num_threads=1
stop when time = $&topen
run

* open loop so far: receiver delay and the feedback period
let high = v(vdd)[0]
let half = high / 2
let now = time[length(time) - 1]
let back = now - 14n
meas tran src_edge when v(ref_src)=$&half rise=1 td=$&back
meas tran buf_edge when v(ref)=$&half rise=1 td=$&src_edge
meas tran fb_first when v(fb)=$&half rise=1 td=$&back
meas tran fb_third when v(fb)=$&half rise=3 td=$&back
let period = (fb_third - fb_first) / 2
let delay = buf_edge - src_edge

* next feedback edge at least 4 ns ahead, reference edge one step before it
let cycles = ceil((now + 4n - fb_third) / period)
let fb_next = fb_third + cycles * period
let ref_at = fb_next - phase_step
let source_delay = ref_at - delay - 15p
let enable_delay = ref_at - 0.55 * period
* the reference keeps its own 240 MHz period
let ref_period = nominal
let width = ref_period / 2 - 30p
print period ref_period delay fb_next ref_at
alter @vref[pulse] = [ 0 $&high $&source_delay 30p 30p $&width $&ref_period ]
alter @vpfden[pulse] = [ 0 $&high $&enable_delay 50p 50p 1 2 ]
delete all
resume

let supply = -i(vsupply)
wrdata full.dat v(ref) v(fb) v(xpll.vtune) v(xpll.vint) supply v(pfd_en)
.endc
.end
