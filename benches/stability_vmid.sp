mid-supply follower loop gain by double injection at its input, the filter held on its output
.include header.spice
.include cells.spice
.include params.spice
* vmid_open is the follower with its feedback opened at the input pair, made by sim.stability,
* with the load side of the opening as its last port. Code bits and the kick come from Python.

* supply and codes
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vmode mode 0 {vdd}
Vhold hold 0 {vdd}
Vc0 c0 0 {vdd*c0}
Vc1 c1 0 {vdd*c1}
Vc2 c2 0 {vdd*c2}
Vc3 c3 0 {vdd*c3}
Vc4 c4 0 {vdd*c4}
Vc5 c5 0 {vdd*c5}

* pump idle on the filter
Vup up 0 0
Vdn dn 0 0

* follower holding the filter's C1 through the hold switch, with R, C2, the pump and vtmon behind it
Xvmid en vmid vdd 0 load vmid_open
Xlpf vtune vint hold vmid 0 lpf
Xcp up dn c0 c1 c2 c3 c4 c5 iref vtune_cp vdd 0 cp
XRPvt vtune_cp vtune Rparasitic r=10
XCPvt vtune_cp 0 cparasitic c=10f
Xvtmon vtune vt_lo vt_hi vdd 0 vtmon
Xbias en mode ib_core ib_diva ib_divb ib_c2c ib_buf iref vdd 0 bias
XLC ib_core ib_core vdd vdd sg13_lv_pmos w=4u l=1u m=5
XLA ib_diva ib_diva 0 0 sg13_lv_nmos w=2u l=1u m=5
XLB ib_divb ib_divb 0 0 sg13_lv_nmos w=2u l=1u m=5
XLD ib_c2c ib_c2c 0 0 sg13_lv_nmos w=2u l=1u m=5
XLE ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=1u m=5

* opening: the follower's output is the driver side, its input gate the load side
Vi vmid load dc 0 ac 0
Ii 0 load dc 0 ac 0

* kick into C1, the loop's slow node
Ikick 0 vint pulse(0 {kick_a} {kick_at} 100p 100p {kick_width} 1)

.option method=trap
.control
set num_threads=1
op

alter vi acmag=1
ac dec 40 1 10g
wrdata voltage_injection.dat real(v(vmid)) imag(v(vmid)) real(v(load)) imag(v(load))

alter vi acmag=0
alter ii acmag=1
ac dec 40 1 10g
wrdata current_injection.dat real(i(vi)) imag(i(vi))

tran 50p 3.22u 0 500p
wrdata kick.dat v(vint)
.endc
.end
