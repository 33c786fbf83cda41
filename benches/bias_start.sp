bias start-up from a supply ramp
.include header.spice
.include cells.spice
.include params.spice
.option method=trap

* supply ramps in 1 us, enable and a high mode line follow it
Vdd vdd 0 pwl(0 0 1u {vdd})
Ren vdd en 1k
Vmode mode 0 pwl(0 0 1u {mode*vdd})

Xbias en mode core diva divb c2c buf iref vdd 0 bias

* loads: the core's PMOS diode, the NMOS diodes of the others, the pump's reference diode
Vcore vdd core_s 0
XLC core core core_s core_s sg13_lv_pmos w=4u l=1u m=5
Vdiva diva diva_d 0
XLA diva_d diva_d 0 0 sg13_lv_nmos w=2u l=1u m=5
Vdivb divb divb_d 0
XLB divb_d divb_d 0 0 sg13_lv_nmos w=2u l=1u m=5
Vc2c c2c c2c_d 0
XLD c2c_d c2c_d 0 0 sg13_lv_nmos w=2u l=1u m=5
Vbuf buf buf_d 0
XLE buf_d buf_d 0 0 sg13_lv_nmos w=2u l=1u m=5
Viref iref iref_d 0
XLI iref_d iref_d 0 0 sg13_lv_nmos w=4u l=2u m=4

.control
set num_threads=1
tran 1n 4u
meas tran ib_core_ua avg i(vcore) from=3.5u to=4u
meas tran ib_diva_ua avg i(vdiva) from=3.5u to=4u
meas tran ib_divb_ua avg i(vdivb) from=3.5u to=4u
meas tran ib_c2c_ua avg i(vc2c) from=3.5u to=4u
meas tran ib_buf_ua avg i(vbuf) from=3.5u to=4u
meas tran iref_ua avg i(viref) from=3.5u to=4u
meas tran supply_ua avg i(vdd) from=3.5u to=4u
let target = 0.9 * ib_diva_ua
meas tran settle_s when i(vdiva)=target rise=1
let scale = 1e6
let ib_core = ib_core_ua * scale
let ib_diva = ib_diva_ua * scale
let ib_buf = ib_buf_ua * scale
let iref = iref_ua * scale
let power_uw = (-supply_ua - ib_core_ua) * scale * v(vdd)[length(v(vdd)) - 1]
let settle_us = settle_s * scale
echo core_sink_ua = $&ib_core
echo divider_source_ua = $&ib_diva
echo buffer_source_ua = $&ib_buf
echo pump_reference_ua = $&iref
echo bias_power_uw = $&power_uw
echo start_us = $&settle_us
.endc
.end
