cross-coupled pairs of the oscillator core at one point of the cycle, drain current noise
.include header.spice
.include cells.spice
.include params.spice
.option method=trap

* Each device of the core, sized as in vco_core, has its terminals held at the voltages that the
* oscillator bench gives at this point of the cycle. Its drain noise current flows into the source
* that holds the drain, and the probes sum the four currents into one output.
XNP dnp gnp 0 0 sg13_lv_nmos w=32u l=0.13u ng=16
XNN dnn gnn 0 0 sg13_lv_nmos w=32u l=0.13u ng=16
XPP dpp gpp spp spp sg13_lv_pmos w=64u l=0.13u ng=32
XPN dpn gpn spn spn sg13_lv_pmos w=64u l=0.13u ng=32

* held terminals
Vdnp dnp 0 {vpp}
Vgnp gnp 0 {vnn}
Vdnn dnn 0 {vpn}
Vgnn gnn 0 {vnp}
Vdpp dpp 0 {vpp}
Vgpp gpp 0 {vgpp}
Vspp spp 0 {vtail}
Vdpn dpn 0 {vpn}
Vgpn gpn 0 {vgpn}
Vspn spn 0 {vtail}

* noise input reference, unused
Vin in 0 dc 0 ac 1
Rin in 0 1k

* current probes in series
Hnp o1 0 Vdnp 1
Hnn o2 o1 Vdnn 1
Hpp o3 o2 Vdpp 1
Hpn o4 o3 Vdpn 1

.control
set num_threads=1
op
let id_np = -i(vdnp)
let id_nn = -i(vdnn)
let id_pp = i(vdpp)
let id_pn = i(vdpn)
print id_np id_nn id_pp id_pn
noise v(o4) Vin dec 1 1e5 1e9 1
setplot noise1
set filetype=ascii
write noise_core.raw
.endc
.end
