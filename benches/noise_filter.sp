loop filter noise at vtune, pump output open, hold released
.include header.spice
.include cells.spice
.include params.spice
.option method=trap

Vdd vdd 0 {vdd}
Vlo lo 0 0
Vmid vmid 0 dc {vdd/2} ac 1

* The 1 Gohm sets vtune at the lock point, as the pump does in lock, and is left out of the sum.
Rset vt vset 1g
Vset vset 0 {vtune}
Xlpf vt vint lo vmid 0 lpf

.control
set num_threads=1
op
noise v(vt) Vmid dec 10 1e3 1e9 1
setplot noise1
set filetype=ascii
write noise_filter.raw
.endc
.end
