static phase error of the detector and pump, vtune 0.32 0.6 0.72 V, codes 28 and 20
* fb 88 ps after the reference source puts the detector pins within 1 ps of zero skew at tt
.param tskew=88p period=4.16667n tedge=0.5n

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

* detector held in reset through the operating point, enabled before the compared edges
Vpe pes 0 pulse(0 {vdd} 0.1n 50p 50p 1u 2u)
Rpe pes pen 1k

* reference through 50 ohm into the receiver, feedback from kit-cell drivers
* The reference starts at mid-supply and dips low before its first rising edge, so the
* receiver's coupling node enters that edge centred on its trip point as in steady state.
Vref rs 0 pwl(0 {vdd/2} 50p {vdd/2} 100p 0 {tedge} 0 {tedge+50p} {vdd}
+ {tedge+period/2} {vdd} {tedge+period/2+50p} 0 {tedge+period} 0 {tedge+period+50p} {vdd})
Rref rs ref_in 50
Xrb ref_in ref vdd 0 refbuf
Vfb fs 0 pulse(0 {vdd} {tedge+tskew} 50p 50p {period/2-50p} {period})
Rfb fs fb_in 50
Xfd1 fbm fb_in vdd 0 sg13g2_buf_1
Xfd2 fb fbm vdd 0 sg13g2_buf_2

* detector, pump with its bias, filter held at vtune (hold is off, so vmid is a plain source)
Xbias en lo ib_core ib_diva ib_divb ib_c2c ib_buf iref vdd 0 bias
Xpfd ref fb pen fu fd up dn wide vdd 0 pfd
Xcp up dn c0 c1 c2 c3 c4 c5 iref vout vdd 0 cp
Vam vout vt 0
Xlpf vt vint lo vmid 0 lpf
Vmid vmid 0 {vdd/2}
Vs vs 0 0.6
Rs vs vt 1k

* loads on the bias outputs
XLC ib_core ib_core vdd vdd sg13_lv_pmos w=4u l=1u m=5
XLA ib_diva ib_diva 0 0 sg13_lv_nmos w=2u l=1u m=5
XLB ib_divb ib_divb 0 0 sg13_lv_nmos w=2u l=1u m=5
XLD ib_c2c ib_c2c 0 0 sg13_lv_nmos w=2u l=1u m=5
XLE ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=1u m=5

* Source stepping alone finds these operating points in one to two hundred iterations,
* where plain Newton and gmin stepping take thousands.
.option method=trap reltol=1e-4 noopiter gminsteps=0
.control
set num_threads=1
set worst = 0
set wide_seen = 0
let supply = @vdd[dc]
set vsupply = "$&supply"
let fbpulse = @vfb[pulse]
let fbvalue = fbpulse[2]
set fbdelay = "$&fbvalue"
let fbvalue = fbpulse[5]
set fbwidth = "$&fbvalue"
let fbvalue = fbpulse[6]
set fbperiod = "$&fbvalue"
set delay = $fbdelay
set vtunes = ( 0.32 0.6 0.72 )
set cancel28 = ( )
set step = 0

* Near lock a picosecond of skew moves 0.83 to 0.95 ps worth of the mean forced current,
* depending on the case. The cancel estimate divides the charge by 0.9 of that current, and
* by the share that two passes of one case show once they lie 10 ps or more apart.
set share = 0.9
foreach code 28 20

  * code 20 clears bit 3, the lowest code calibration accepts (PUMP_MIN in sim/modes.py)
  if $code = 20
    alter vc3 dc = 0
  end

  foreach n 1 2 3
    set vv = $vtunes[$n]
    alter vs dc = $vv

    * filter leakage with the pump idle
    * The meter sits between the pump and the held vtune node, so the filter's own leakage (the
    * hold switch into vmid, the capacitors) returns through the holding source unmetered. In lock
    * the pump has to make it up, so the charge of each cycle takes it off.
    alter rs = 1
    op
    let current = i(vam) - i(vs)
    set leak = "$&current"

    * pump currents, forced with the detector disabled and vtune held hard
    alter vfu dc = $vsupply
    op
    let current = i(vam)
    set iup = "$&current"
    alter vfu dc = 0
    alter vfd dc = $vsupply
    op
    let current = -i(vam)
    set idn = "$&current"
    alter vfd dc = 0
    alter rs = 1k

    * A code 28 case starts at the skew that cancelled the case before. A code 20 case starts
    * at the skew that cancelled code 28 at the same vtune, moved by the step between the codes
    * at the vtune before, because the cancelling skew follows vtune alike at both codes.
    if $code = 20
      let start = $cancel28[$n] + $step
      set delay = "$&start"
    end

    * net charge of the first locked cycle, and the input skew in that cycle
    * The charge comes from integ() of the saved points, because meas integ was 1.7 fC
    * off at this maximum step while integ() matched a 50 ps step within 0.01 fC.
    * A case runs again at the skew that cancels its own charge until that moves fb by
    * under 4 ps, because a one-sided pulse pushes the dump node and the charge is not
    * linear in the skew.
    set moving = 1
    foreach pass 1 2 3
      if $moving = 1
        alter @vfb[pulse] = [ 0 $vsupply $delay 50p 50p $fbwidth $fbperiod ]
        tran 20p 4.6n 0 100p
        let charge = integ(i(vam))
        meas tran qstart find charge at=0.4n
        meas tran qend find charge at=4.56667n
        meas tran tref when v(ref)=0.6 rise=1
        meas tran tfb when v(fb)=0.6 rise=1
        meas tran widepeak max v(wide) from=0.4n to=4.56667n
        let qnet = qend - qstart - $leak * 4.16667e-9
        let icp = ($iup + $idn) / 2
        let skew = tfb - tref
        if $pass > 1
          let span = skew - $lastskew
          if abs(span) >= 10e-12
            let secant = (qnet - $lastq) / (span * icp)
            set share = "$&secant"
          end
        end
        let shift = qnet / ($share * icp)
        let error = 1e12 * (shift - skew)
        let mismatch = 100 * ($iup - $idn) / icp
        echo code $code vtune $vv pass $pass up_a $iup dn_a $idn mismatch_pct $&mismatch leak_a $leak qnet $&qnet skew $&skew share $share error_ps $&error
        if widepeak > $vsupply / 2
          set wide_seen = 1
        end
        set lastq = "$&qnet"
        set lastskew = "$&skew"
        let cancel = $delay - shift
        set delay = "$&cancel"
        if abs(shift) < 4e-12
          set moving = 0
        end
      end
    end
    if $code = 28
      set cancel28 = ( $cancel28 $delay )
    else
      let next = $delay - $cancel28[$n]
      set step = "$&next"
    end
    let magnitude = abs(error)
    if magnitude > $worst
      set worst = "$&magnitude"
    end
  end
end
echo static_phase_error_ps = $worst
echo wide_in_lock = $wide_seen
.endc
.end
