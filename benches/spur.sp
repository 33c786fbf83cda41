reference spur, detector and pump into the filter, vtune ripple in steady lock
.include header.spice
.include cells.spice
.include params.spice
.param vset=0.6 tskew=40p period=4.16667n
.option method=trap reltol=1e-4

* supply and controls
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vlo lo 0 0
Vc0 c0 0 {vdd*c0}
Vc1 c1 0 {vdd*c1}
Vc2 c2 0 {vdd*c2}
Vc3 c3 0 {vdd*c3}
Vc4 c4 0 {vdd*c4}
Vc5 c5 0 {vdd*c5}
Vpe pes 0 pulse(0 {vdd} 2.5n 50p 50p 1u 2u)
Rpe pes pen 1k

* reference and feedback edges
Vref rs 0 pulse(0 {vdd} 0.5n 50p 50p {period/2-50p} {period})
Rref rs ref_in 50
Vsrb vdd vdd_rb 0
Xrb ref_in ref vdd_rb 0 refbuf
Vfb fs 0 pulse(0 {vdd} {0.5n+tskew} 50p 50p {period/2-50p} {period})
Rfb fs fb_in 50
Xfd1 fbm fb_in vdd 0 sg13g2_buf_1
Xfd2 fb fbm vdd 0 sg13g2_buf_2

* detector, pump and filter
* The integrator node is held through 1 Mohm, which stands in for the loop's slow
* correction of the static offset without loading the ripple.
Xbias en lo ib_core ib_diva ib_divb ib_c2c ib_buf iref vdd 0 bias
Vspfd vdd vdd_pfd 0
Xpfd ref fb pen lo lo up dn wide vdd_pfd 0 pfd
Vscp vdd vdd_cp 0
Xcp up dn c0 c1 c2 c3 c4 c5 iref vt vdd_cp 0 cp
Xlpf vt vint lo vmid 0 lpf
Vsvm vdd vdd_vm 0
Xvmid en vmid vdd_vm 0 vmid
Vs vs 0 {vset}
Rs vs vint 1meg
XLC ib_core ib_core vdd vdd sg13_lv_pmos w=4u l=1u m=5
XLA ib_diva ib_diva 0 0 sg13_lv_nmos w=2u l=1u m=5
XLB ib_divb ib_divb 0 0 sg13_lv_nmos w=2u l=1u m=5
XLD ib_c2c ib_c2c 0 0 sg13_lv_nmos w=2u l=1u m=5
XLE ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=1u m=5

.control
set num_threads=1
tran 20p 26n
meas tran vtune_mean avg v(vt) from=9n to=25.6667n
meas tran i_refbuf avg i(vsrb) from=9n to=25.6667n
meas tran i_pfd avg i(vspfd) from=9n to=25.6667n
meas tran i_cp avg i(vscp) from=9n to=25.6667n
meas tran i_vmid avg i(vsvm) from=9n to=25.6667n
let supply = v(vdd)[0] * 1e6
let refbuf_uw = i_refbuf * supply
let pfd_uw = i_pfd * supply
let cp_uw = i_cp * supply
let vmid_uw = i_vmid * supply
echo refbuf_power_uw = $&refbuf_uw
echo pfd_power_uw = $&pfd_uw
echo cp_power_uw = $&cp_uw
echo vmid_power_uw = $&vmid_uw
linearize v(vt)
wrdata spur.txt v(vt)
.endc
.end
