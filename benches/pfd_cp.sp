static phase error of the detector and pump, vtune 0.35 0.6 0.85 V, codes 28 and 13
.param code=28 vset=0.6 tskew=40p period=4.16667n

* supply and controls
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vlo lo 0 0
Vc0 c0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vc4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vc5 c5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Vfu fus 0 0
Rfu fus fu 1k
Vfd fds 0 0
Rfd fds fd 1k

* detector enabled after the first edges, so the compared edges start clean
Vpe pes 0 pulse(0 {vdd} 2.5n 50p 50p 1u 2u)
Rpe pes pen 1k

* reference through 50 ohm into the receiver, feedback from kit-cell drivers
Vref rs 0 pulse(0 {vdd} 0.5n 50p 50p {period/2-50p} {period})
Rref rs ref_in 50
Xrb ref_in ref vdd 0 refbuf
Vfb fs 0 pulse(0 {vdd} {0.5n+tskew} 50p 50p {period/2-50p} {period})
Rfb fs fb_in 50
Xfd1 fbm fb_in vdd 0 sg13g2_buf_1
Xfd2 fb fbm vdd 0 sg13g2_buf_2

* detector, pump with its bias, filter held at vset (hold is off, so vmid is a plain source)
Xbias en lo ib_core ib_diva ib_divb ib_c2c ib_buf iref vdd 0 bias
Xpfd ref fb pen fu fd up dn wide vdd 0 pfd
Xcp up dn c0 c1 c2 c3 c4 c5 iref vout vdd 0 cp
Vam vout vt 0
Xlpf vt vint lo vmid 0 lpf
Vmid vmid 0 {vdd/2}
Vs vs 0 {vset}
Rs vs vt 1k

* loads on the bias outputs
XLC ib_core ib_core vdd vdd sg13_lv_pmos w=4u l=1u m=5
XLA ib_diva ib_diva 0 0 sg13_lv_nmos w=2u l=1u m=5
XLB ib_divb ib_divb 0 0 sg13_lv_nmos w=2u l=1u m=5
XLD ib_c2c ib_c2c 0 0 sg13_lv_nmos w=2u l=1u m=5
XLE ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=1u m=5

.option method=trap reltol=1e-4
.control
set num_threads=1
set worst = 0
op
let supply = v(vdd)
set vsupply = "$&supply"
foreach cv 28 13
  foreach vv 0.35 0.6 0.85
    alterparam code = $cv
    alterparam vset = $vv
    reset

    * pump currents, forced with the detector disabled and vtune held hard
    alter rs = 1
    alter vfu dc = $vsupply
    op
    let iu = i(vam)
    set iup = "$&iu"
    alter vfu dc = 0
    alter vfd dc = $vsupply
    op
    let id = -i(vam)
    set idn = "$&id"
    alter vfd dc = 0
    alter rs = 1k

    * net charge of one locked cycle, and the input skew in that cycle
    tran 50p 9.2n
    meas tran qnet integ i(vam) from=4.5n to=8.66667n
    meas tran tref when v(ref)=0.6 rise=1 td=4.5n
    meas tran tfb when v(fb)=0.6 rise=1 td=4.5n
    let icp = ($iup + $idn) / 2
    let error = 1e12 * (qnet / icp - (tfb - tref))
    let mismatch = 100 * ($iup - $idn) / icp
    echo code $cv vtune $vv up_a $iup dn_a $idn mismatch_pct $&mismatch qnet $&qnet skew $&tfb $&tref error_ps $&error
    let magnitude = abs(error)
    if magnitude > $worst
      set worst = "$&magnitude"
    end
  end
end
echo static_phase_error_ps = $worst
.endc
.end
