reference receiver, 240 MHz sine through 50 ohm, loaded by the detector
.include header.spice
.include cells.spice
.include params.spice
.param amplitude=0.3 period=4.16667n
.option method=trap

Vdd vdd 0 {vdd}
Vbuf vdd vdd_rb 0
Vlo lo 0 0
Vsrc src 0 sin(0 {amplitude} {1/period})
Rsrc src ref_in 50
Xrb ref_in ref vdd_rb 0 refbuf

* the detector is the real load, with its feedback input held low
Xpfd ref lo vdd lo lo up dn wide vdd 0 pfd

.control
set num_threads=1
tran 10p 60n
meas tran rise1 when v(ref)=0.6 rise=10
meas tran fall1 when v(ref)=0.6 fall=11
meas tran rise2 when v(ref)=0.6 rise=11
meas tran src_rise when v(ref_in)=0 rise=10
meas tran supply avg i(vbuf) from=40n to=56.6667n
let duty_pct = 100 * (fall1 - rise1) / (rise2 - rise1)
let delay_ps = 1e12 * (rise1 - src_rise)
let power_uw = supply * 1e6 * v(vdd)[0]
echo refbuf_duty_pct = $&duty_pct
echo refbuf_delay_ps = $&delay_ps
echo refbuf_power_uw = $&power_uw
.endc
.end
