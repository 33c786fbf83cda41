bias loop gain by double injection at one opened loop, and a kick at the opening
.include header.spice
.include cells.spice
.include params.spice
* bias_open is the bias block with one loop opened at a node, made by sim.stability, with the
* driver and load sides of that node as its last two ports. Mode, code bits and the kick come from Python.

* supply, mode and codes
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vmode mode 0 {vdd*mode}
Vc0 c0 0 {vdd*c0}
Vc1 c1 0 {vdd*c1}
Vc2 c2 0 {vdd*c2}
Vc3 c3 0 {vdd*c3}
Vc4 c4 0 {vdd*c4}
Vc5 c5 0 {vdd*c5}

* bias with its loads: the pump on iref, the core's PMOS diode, the NMOS diodes of the others
Xbias en mode ib_core ib_diva ib_divb ib_c2c ib_buf iref vdd 0 driver load bias_open
Vup up 0 0
Vdn dn 0 0
Vt vtune 0 {vtune}
Xcp up dn c0 c1 c2 c3 c4 c5 iref vtune vdd 0 cp
XLC ib_core ib_core vdd vdd sg13_lv_pmos w=4u l=1u m=5
XLA ib_diva ib_diva 0 0 sg13_lv_nmos w=2u l=1u m=5
XLB ib_divb ib_divb 0 0 sg13_lv_nmos w=2u l=1u m=5
XLD ib_c2c ib_c2c 0 0 sg13_lv_nmos w=2u l=1u m=5
XLE ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=1u m=5

* opening: voltage injected across Vi, current injected into the load side
* Ii also carries the kick of the transient, a short current pulse into the closed loop.
Vi driver load dc 0 ac 0
Ii 0 load dc 0 ac 0 pulse(0 {kick_a} {kick_at} 100p 100p {kick_width} 1)

.option method=trap
.control
set num_threads=1
op

alter vi acmag=1
ac dec 40 1 10g
wrdata voltage_injection.dat real(v(driver)) imag(v(driver)) real(v(load)) imag(v(load))

alter vi acmag=0
alter ii acmag=1
ac dec 40 1 10g
wrdata current_injection.dat real(i(vi)) imag(i(vi))

tran 50p 820n 0 200p
wrdata kick.dat v(load)
.endc
.end
