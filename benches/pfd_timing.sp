detector reset overlap and the skew that raises wide, pump as the load
.include header.spice
.include cells.spice
.include params.spice
.param tskew=0 period=4.16667n tedge=0.5n
.option method=trap reltol=1e-4 noopiter gminsteps=0

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Voff off 0 0
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 {vdd}
Vc3 c3 0 {vdd}
Vc4 c4 0 {vdd}
Vc5 c5 0 0

* detector held in reset through the operating point
Vpe pes 0 pulse(0 {vdd} 0.1n 50p 50p 1u 2u)
Rpe pes pen 1k

* reference and feedback from kit-cell drivers through 50 ohm, feedback late by tskew
Vref rs 0 pulse(0 {vdd} {tedge} 50p 50p {period/2-50p} {period})
Rref rs ref_in 50
Xrd1 refm ref_in vdd 0 sg13g2_buf_1
Xrd2 ref refm vdd 0 sg13g2_buf_2
Vfb fs 0 pulse(0 {vdd} {tedge+tskew} 50p 50p {period/2-50p} {period})
Rfb fs fb_in 50
Xfd1 fbm fb_in vdd 0 sg13g2_buf_1
Xfd2 fb fbm vdd 0 sg13g2_buf_2

* detector into the pump at code 28, tune held at 0.6 V
Xbias en off ib_core ib_diva ib_divb ib_c2c ib_buf iref vdd 0 bias
Xpfd ref fb pen off off up dn wide vdd 0 pfd
Xcp up dn c0 c1 c2 c3 c4 c5 iref vt vdd 0 cp
Vt vt 0 0.6
XLC ib_core ib_core vdd vdd sg13_lv_pmos w=4u l=1u m=5
XLA ib_diva ib_diva 0 0 sg13_lv_nmos w=2u l=1u m=5
XLB ib_divb ib_divb 0 0 sg13_lv_nmos w=2u l=1u m=5
XLD ib_c2c ib_c2c 0 0 sg13_lv_nmos w=2u l=1u m=5
XLE ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=1u m=5

.control
set num_threads=1
set quiet = 0
set raised = 1
foreach skew 0 0.3e-9 0.45e-9 0.55e-9 0.65e-9 0.75e-9 0.9e-9
  alterparam tskew = $skew
  reset
  tran 10p 9.8n 0 20p
  meas tran dn_rise when v(dn)=0.6 rise=2
  meas tran dn_fall when v(dn)=0.6 fall=2
  meas tran up_rise when v(up)=0.6 rise=2
  meas tran up_fall when v(up)=0.6 fall=2
  meas tran widepeak max v(wide) from=4.6n to=9.8n
  let overlap = dn_fall - dn_rise
  let unmatched = (up_fall - up_rise) - overlap
  echo skew $skew overlap $&overlap unmatched $&unmatched widepeak $&widepeak
  if $skew = 0
    echo pfd_reset_s = $&overlap
  end
  if widepeak > 0.6
    if $raised = 1
      set raised = "$skew"
    end
  else
    set quiet = "$skew"
  end
end
echo wide_quiet_s = $quiet
echo wide_raised_s = $raised
.endc
.end
