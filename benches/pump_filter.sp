loop filter impedance seen by the pump, and the hold path through the vmid follower
.include header.spice
.include cells.spice
.include params.spice
.option method=trap

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vlo lo 0 0

* filter driven by a test current, hold open
Iac 0 vt dc 0 ac 1
Rdc vt 0 1g
Xlpf vt vint lo vmidf 0 lpf
Vmidf vmidf 0 {vdd/2}

* resistor alone, vint grounded
Ir 0 rt dc 10u
Xres rt rint lo vmidf 0 lpf
Vrint rint 0 0

* hold path, vint pulled by 28 uA (four pump units) with hold closed
Ihold 0 hv dc 0
Xhold hv hv vdd vmid 0 lpf
Xvmid en vmid vdd 0 vmid

.control
set num_threads=1
ac dec 50 10k 100meg
let zmag = abs(v(vt))
let zphase = 180 / pi * ph(v(vt))
meas ac zlow find zmag at=10k
meas ac zhigh find zmag at=100meg
let ctotal = 1 / (2 * pi * 10e3 * zlow)
let csmall = 1 / (2 * pi * 100e6 * zhigh)
set ctotal = "$&ctotal"
set c2 = "$&csmall"
op
let resistance = v(rt) / 10e-6
let ctotal = $ctotal
let c2 = $c2
let c1 = ctotal - c2
let zero_mhz = 1e-6 / (2 * pi * resistance * c1)
let pole_mhz = 1e-6 * ctotal / (2 * pi * resistance * c1 * c2)
let r_kohm = resistance / 1e3
let c1_pf = c1 * 1e12
let c2_pf = c2 * 1e12
echo filter_r_kohm = $&r_kohm
echo filter_c1_pf = $&c1_pf
echo filter_c2_pf = $&c2_pf
echo filter_zero_mhz = $&zero_mhz
echo filter_pole_mhz = $&pole_mhz

* The loaded point comes from a sweep that starts at the idle one. An operating point searched
* from zero with 28 uA forced into vint broke down on a singular matrix at fast_high_rc.
dc ihold 0 28u 28u
let held = v(hv)
let hold_ohm = (held[1] - held[0]) / 28e-6
echo hold_ohm = $&hold_ohm
.endc
.end
