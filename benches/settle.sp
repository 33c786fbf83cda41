mobius-duplex settling run: detector, pump, filter and bias in transistors, behavioural oscillator and dividers
.include header.spice
.include cells.spice
.include params.spice

.option method=trap

* supply and static codes
Vsupply vdd 0 {vdd}
Vmode mode_src 0 {vdd*mode}
Rmode mode_src mode 1k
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

* detector enabled a few ns before the first compared edge, 50 ps edge
Vpfden pfden_src 0 pulse(0 {vdd} {tenable} 50p 50p 1 2)
Rpfden pfden_src pfd_en 1k

* reference, 240 MHz through a 50 ohm source with 30 ps edges
* It sits at mid-supply through the operating point and falls before its first edge, as in the
* detector and ten-cycle benches, so the receiver's input coupling (600 fF, 100 kohm, 60 ns)
* starts near the bias it runs at and its delay does not drift through the judged window.
Vrefstart ref_start 0 pwl(0 {vdd/2} 50p {vdd/2} 100p 0)
Vref ref_src ref_start pulse(0 {vdd} {tref} 30p 30p {0.5/fref-30p} {1/fref})
Rref ref_src ref_in 50

* loop
Xrefbuf ref_in ref vdd 0 refbuf
Xpfd ref fb pfd_en 0 0 up dn wide vdd 0 pfd
Xcp up dn c0 c1 c2 c3 c4 c5 iref vtune vdd 0 cp
Xlpf vtune vint hold vmid 0 lpf
Xvmid bias_en vmid vdd 0 vmid
Xvtmon vtune vt_lo vt_hi vdd 0 vtmon
Xbias bias_en mode ib_core ib_diva ib_divb ib_c2c ib_buf iref vdd 0 bias
Xosc vtune fb vdd 0 vco_fb f0={f0} v0={v0} k1={k1} k2={k2} k3={k3} ratio={ratio} fref={fref} offset={offset}

* bias loads, copies of the next stages' diode devices
XMcore ib_core ib_core vdd vdd sg13_lv_pmos w=10u l=0.5u
XMdiva ib_diva ib_diva 0 0 sg13_lv_nmos w=1u l=0.13u
XMdivb ib_divb ib_divb 0 0 sg13_lv_nmos w=1u l=0.13u
XMc2c ib_c2c ib_c2c 0 0 sg13_lv_nmos w=2u l=0.13u
XMbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=1u l=0.13u

* control logic in Icarus through d_cosim, observed only
* The codes stay static. The logic's clock is the reference divided by 2 inside pll_logic.
Asense [ref fb wide vt_lo vt_hi] [ref_d fb_d wide_d vt_lo_d vt_hi_d] sense
Alogic [ref_d fb_d wide_d vt_lo_d vt_hi_d] [locked_d band4_d band3_d band2_d band1_d band0_d] logic
Aobserve [locked_d band4_d band3_d band2_d band1_d band0_d] [locked band4 band3 band2 band1 band0] observe
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model logic d_cosim simulation="ivlng" sim_args=["../pll_ctrl_cosim.vvp"] delay=1p
.model observe dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

* wire loads between blocks
XCPvt vtune 0 cparasitic c=20f
XCPfb fb 0 cparasitic c=5f
XCPref ref 0 cparasitic c=5f

.ic v(vint)={vstart} v(vtune)={vstart}
.option trtol={trtol}
.tran 10p {tstop} 0 {tmax}

* settings read by the control block
.csparam threshold={vdd/2} window={window} last={tstop} trtol={trtol}

.control
set num_threads=1
* Any XSPICE device lowers a trtol above 1 to 1 unless xtrtol is set, which takes whole numbers only.
set xtrtol=$&trtol

* The run goes on for the judged window once locked has risen, and ends at tstop where it never
* rises. It also ends where the window no longer fits before tstop, because a resume after the
* last point starts the whole run again. The first 10 ns are left out of the test, because the
* bridge's output before the logic's first event is not a logic level.
stop when v(locked) gt $&threshold when time gt 10n
run
let now = time[length(time) - 1]
if now < last - window
  let finish = now + window
  delete all
  stop when time gt $&finish
  resume
end

let supply = -i(vsupply)
wrdata settle.dat v(ref) v(fb) v(vtune) v(vint) supply v(up) v(dn) v(locked) v(band4) v(band3) v(band2) v(band1) v(band0) v(wide)
rusage totiter traniter tranpoints
.endc
.end
