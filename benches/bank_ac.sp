bank alone, differential admittance at the primary and impedance across the secondary
* The tank's common mode is 0.53 to 0.55 V (operating point of benches/tank_z.sp at code 16 and
* tail code 2, every corner).
.param vcm=0.55

* supply and codes, set from the control section
Vdd vdd 0 {vdd}
Vss vss 0 0
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Vmode mode 0 0

* primary driven differentially at the common mode
Vp drive_p 0 dc {vcm} ac 0.5
Vn drive_n 0 dc {vcm} ac 0.5 180

* estimated wiring to the bank, as in analog/vco.spice
RWP drive_p bank_p r={0.5*res_rpara} tc1=0.00353
RWN drive_n bank_n r={0.5*res_rpara} tc1=0.00353
XCWP bank_p vss cparasitic c=8f
XCWN bank_n vss cparasitic c=8f
XCSP s_p vss cparasitic c=12f
XCSN s_n vss cparasitic c=12f

XB bank_p bank_n s_p s_n b0 b1 b2 b3 b4 mode vdd vss bank

* secondary driven by a current alone, so the bank's own devices set its bias
Isec s_n s_p dc 0 ac 0

.control
set num_threads=1
op
let supply = v(vdd)
set high = "$&supply"

foreach mode 0 1
  if $mode = 1
    alter vmode dc = $high
  else
    alter vmode dc = 0
  end
  foreach code 0 31
    if $code = 31
      alter vb0 dc = $high
      alter vb1 dc = $high
      alter vb2 dc = $high
      alter vb3 dc = $high
      alter vb4 dc = $high
    else
      alter vb0 dc = 0
      alter vb1 dc = 0
      alter vb2 dc = 0
      alter vb3 dc = 0
      alter vb4 dc = 0
    end
    if $mode = 0
      ac lin 1 4.8g 4.8g
    else
      ac lin 1 7.68g 7.68g
    end
    let y = -i(vp) / (v(drive_p) - v(drive_n))
    let cp = imag(y) / (2 * pi * real(frequency))
    let qp = imag(y) / real(y)
    set c_{$mode}_{$code} = "$&cp"
    set q_{$mode}_{$code} = "$&qp"
  end
end

* The extracted wiring couples the secondary to the primary, so the secondary gets its own sweep.
alter @vp[acmag] = 0
alter @vn[acmag] = 0
alter @isec[acmag] = 1
ac lin 1 7.68g 7.68g
let rs = real(v(s_p) - v(s_n))
set ron = "$&rs"

* low mode at 4.8 GHz, high mode at 7.68 GHz
let c_ratio = $c_0_31 / $c_0_0
let c0_ff = $c_0_0 * 1e15
let c31_ff = $c_0_31 * 1e15
let q0_4g8 = $q_0_0
let q31_4g8 = $q_0_31
let q0_7g68 = $q_1_0
let q31_7g68 = $q_1_31
let switch_ron_ohm = $ron
print c_ratio c0_ff c31_ff q0_4g8 q31_4g8 q0_7g68 q31_7g68 switch_ron_ohm
.endc
.end
