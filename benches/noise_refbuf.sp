reference receiver noise at its self-biased first stage, 240 MHz source through 50 ohm, detector load
.include header.spice
.include cells.spice
.include params.spice
.option method=trap

Vdd vdd 0 {vdd}
Vlo lo 0 0
Vsrc src 0 dc 0 ac 1
Rsrc src ref_in 50
Xrb ref_in ref vdd 0 refbuf
Xpfd ref lo vdd lo lo up dn wide vdd 0 pfd

.control
set num_threads=1
op
noise v(xrb.o1) Vsrc dec 10 1e3 1e11 1
setplot noise1
set filetype=ascii
write noise_refbuf.raw
.endc
.end
