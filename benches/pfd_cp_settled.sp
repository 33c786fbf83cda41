Settled static phase error of the detector and pump at the low vtmon threshold, codes 28 and 20
.param period=4.16667n tedge=1n

* supply and controls, code 28 here, code 20 from the control section
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vlo lo 0 0
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 {vdd}
Vc3 c3 0 {vdd}
Vc4 c4 0 {vdd}
Vc5 c5 0 0
Vfu fus 0 0
Rfu fus fu 1k
Vfd fds 0 0
Rfd fds fd 1k

* detector held in reset through the operating point
Vpe pes 0 pulse(0 {vdd} 0.1n 50p 50p 10u 20u)
Rpe pes pen 1k

* reference through 50 ohm into the receiver, feedback from kit-cell drivers, wired as in pll
* The reference starts at mid-supply and dips low before its first rising edge, so the
* receiver's coupling node enters that edge centred on its trip point as in steady state.
Vref rs 0 pwl(0 {vdd/2} 50p {vdd/2} 100p 0 {tedge} 0 {tedge+50p} {vdd}
+ {tedge+period/2} {vdd} {tedge+period/2+50p} 0 {tedge+period} 0 {tedge+period+50p} {vdd}) r={tedge+50p}
Rref rs ref_in 50
Xrb ref_in ref_b vdd 0 refbuf
XRPref ref_b ref Rparasitic r=20
XCPref ref 0 cparasitic c=10f
Vfb fs 0 pulse(0 {vdd} {tedge} 50p 50p {period/2-50p} {period})
Rfb fs fb_in 50
Xfd1 fbm fb_in vdd 0 sg13g2_buf_1
Xfd2 fb_d fbm vdd 0 sg13g2_buf_2
XRPfb fb_d fb Rparasitic r=20
XCPfb fb 0 cparasitic c=10f

* the logic's inputs on ref, fb and wide
XLR refl ref vdd 0 sg13g2_inv_1
XLF fbl fb vdd 0 sg13g2_inv_1
XLW widel wide vdd 0 sg13g2_inv_1

* detector, pump on its own bias, filter held at vtune through 1 kohm
Xbias en lo ib_core ib_diva ib_divb ib_c2c ib_buf iref vdd 0 bias
Xpfd ref fb pen fu fd up dn wide vdd 0 pfd
XCPup up 0 cparasitic c=5f
XCPdn dn 0 cparasitic c=5f
Xcp up dn c0 c1 c2 c3 c4 c5 iref vcp vdd 0 cp
XRPvt vcp vout Rparasitic r=10
XCPvt vcp 0 cparasitic c=10f
Vam vout vt 0
Xlpf vt vint lo vmid 0 lpf
Vmid vmid 0 {vdd/2}
Vs vs 0 {0.29*vdd}
Rs vs vt 1k

* loads on the bias outputs
XLC ib_core ib_core vdd vdd sg13_lv_pmos w=4u l=1u m=5
XLA ib_diva ib_diva 0 0 sg13_lv_nmos w=2u l=1u m=5
XLB ib_divb ib_divb 0 0 sg13_lv_nmos w=2u l=1u m=5
XLD ib_c2c ib_c2c 0 0 sg13_lv_nmos w=2u l=1u m=5
XLE ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=1u m=5

* The 1 Tohm shunt on every node lets every mismatch sample find its operating point at -40 C,
* where the default stepping failed on 6 of 21 samples. reltol=1e-4 stays within 0.7 ps of 3e-5
* in four samples, where reltol=1e-3 moved the figure by 6 and 330 ps and trtol=20 by up to 4.6 ps.
.option method=trap reltol=1e-4 itl1=1000 rshunt=1e12
.control
set num_threads=1
set worst = 0
set drift_worst = 0
let supply = @vdd[dc]
set vsupply = "$&supply"
set cycle = 4.16667e-9
let width = $cycle / 2 - 50e-12
set fbwidth = "$&width"

* The receiver's coupling node and the pump take tens of cycles to settle from the operating
* point at -40 C. After 24 cycles at zero skew the figure lies within 0.6 ps of the one after 40,
* and after 40 within 0.02 ps of the one after 100. Every stop falls in the low half of the
* feedback clock, so the moved edge is the next one.
set centre = 2
set settling = 24
set stepcycles = 3
let instant = 1e-9 + ($centre - 0.5) * $cycle + 0.7e-9
set stop1 = "$&instant"
let instant = 1e-9 + ($settling - 0.5) * $cycle + 0.7e-9
set stop2 = "$&instant"
let instant = instant + $stepcycles * $cycle
set stop3 = "$&instant"
let instant = 1e-9 + ($settling + 2 * $stepcycles) * $cycle - 0.6e-9
set tend = "$&instant"

foreach code 28 20

  * code 20 clears bit 3, the lowest code calibration accepts
  if $code = 20
    alter vc3 dc = 0
  end

  * pump current, forced up with the detector disabled and vtune held hard; it only places
  * the bracket, whose own slope gives the gain
  alter rs = 1
  alter vfu dc = $vsupply
  op
  let current = i(vam)
  set icp = "$&current"
  alter vfu dc = 0
  alter rs = 1k

  alter @vfb[pulse] = [ 0 $vsupply 1n 50p 50p $fbwidth $cycle ]
  stop when time = $stop1
  stop when time = $stop2
  stop when time = $stop3
  tran 20p $tend 0 100p

  * zero skew at the pins from the third cycle on
  meas tran tref when v(ref)='$vsupply/2' rise=$centre
  meas tran tfb when v(fb)='$vsupply/2' rise=$centre
  let delay = 1e-9 - (tfb - tref)
  alter @vfb[pulse] = [ 0 $vsupply $&delay 50p 50p $fbwidth $cycle ]
  resume

  * charge of a cycle ten before the last at zero skew and of the last, and the skew
  * estimated to cancel the last; the filter leaks some 7 pA at -40 C, under a femtosecond of
  * skew, so the charge is read as it is
  let charge = integ(i(vam))
  let ta = 1e-9 - 0.7e-9 + ($settling - 12) * $cycle
  let tb = ta + $cycle
  let tc = 1e-9 - 0.7e-9 + ($settling - 2) * $cycle
  let td = tc + $cycle
  meas tran qa find charge at=$&ta
  meas tran qb find charge at=$&tb
  meas tran qc find charge at=$&tc
  meas tran qd find charge at=$&td
  let qearly = qb - qa
  let qsettled = qd - qc
  let drift = 1e12 * abs(qsettled - qearly) / $icp
  let low = delay - qsettled / $icp - 10e-12
  let high = low + 20e-12
  alter @vfb[pulse] = [ 0 $vsupply $&low 50p 50p $fbwidth $cycle ]
  resume
  alter @vfb[pulse] = [ 0 $vsupply $&high 50p 50p $fbwidth $cycle ]
  resume

  * zero crossing of the line through the last cycle at each bracketing skew
  let charge = integ(i(vam))
  let rise1 = $settling + $stepcycles
  let rise2 = $settling + 2 * $stepcycles
  let ta = 1e-9 - 0.7e-9 + (rise1 - 1) * $cycle
  let tb = ta + $cycle
  let tc = 1e-9 - 0.7e-9 + (rise2 - 1) * $cycle
  let td = tc + $cycle
  meas tran qa find charge at=$&ta
  meas tran qb find charge at=$&tb
  meas tran qc find charge at=$&tc
  meas tran qd find charge at=$&td
  meas tran tra when v(ref)='$vsupply/2' rise=$&rise1
  meas tran tfa when v(fb)='$vsupply/2' rise=$&rise1
  meas tran trb when v(ref)='$vsupply/2' rise=$&rise2
  meas tran tfc when v(fb)='$vsupply/2' rise=$&rise2
  let qlow = qb - qa
  let qhigh = qd - qc
  let skewlow = tfa - tra
  let skewhigh = tfc - trb
  let slope = (qhigh - qlow) / (skewhigh - skewlow)
  let error = 1e12 * (skewlow - qlow / slope)
  let share = slope / $icp
  set errorps = 1e6
  set errorps = "$&error"
  echo code $code up_a $icp settled_fc $&qsettled drift_ps $&drift share $&share error_ps $&error
  * a case whose measures failed keeps 1e6 and fails the row
  let magnitude = abs($errorps)
  if magnitude > $worst
    set worst = "$&magnitude"
  end
  set driftps = 1e6
  set driftps = "$&drift"
  if $driftps > $drift_worst
    set drift_worst = $driftps
  end
  delete all
end
echo static_phase_error_ps = $worst
echo settle_drift_ps = $drift_worst
.endc
.end
