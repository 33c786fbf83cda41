vtune window comparator thresholds and the vmid level, DC
.include header.spice
.include cells.spice
.include params.spice
.option method=trap

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Voff off 0 0
Vt vts 0 0.6
Rt vts vt 1k
Xmon vt lo hi vdd 0 vtmon
Xmid en vmid vdd 0 vmid

* the filter's hold path is the follower's load, held open as in lock
Xlpf vtf vint off vmid 0 lpf
Vtf vtf 0 0.6

.control
set num_threads=1
op
let level = v(vmid)
echo vmid_v = $&level
dc vt 0.15 1.05 0.5m
meas dc lo_v when v(lo)=0.6 fall=1
meas dc hi_v when v(hi)=0.6 rise=1
echo vtmon_lo_v = $&lo_v
echo vtmon_hi_v = $&hi_v
.endc
.end
