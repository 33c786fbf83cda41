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
* The admittance is read from both sides, because the drawn n side carries more capacitance than the p side.
Vp drive_p 0 dc {vcm} ac 0.5
Vn drive_n 0 dc {vcm} ac 0.5 180

* estimated wiring to the bank, as in analog/vco.spice without the drawn paths inside the bank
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

* Low mode at 4.8 GHz at every code, for the ratio and the steps from each code to the next.
* The table goes to bank_ac.dat for the tank equations (sim.bank).
alter vmode dc = 0
echo "code c_f q" > bank_ac.dat
set c_prev = 0
set step_max = 0
set step_min = 1
set step_max_to = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let level0 = ($code % 2) * $high
  let level1 = (floor($code / 2) % 2) * $high
  let level2 = (floor($code / 4) % 2) * $high
  let level3 = (floor($code / 8) % 2) * $high
  let level4 = (floor($code / 16) % 2) * $high
  alter vb0 dc = $&level0
  alter vb1 dc = $&level1
  alter vb2 dc = $&level2
  alter vb3 dc = $&level3
  alter vb4 dc = $&level4
  ac lin 1 4.8g 4.8g
  let y = (i(vn) - i(vp)) / 2 / (v(drive_p) - v(drive_n))
  let cp = imag(y) / (2 * pi * real(frequency))
  let qp = imag(y) / real(y)
  set c_0_{$code} = "$&cp"
  set q_0_{$code} = "$&qp"
  echo "$code $&cp $&qp" >> bank_ac.dat
  if $code > 0
    let step = cp - $c_prev
    if step > $step_max
      set step_max = "$&step"
      set step_max_to = $code
    end
    if step < $step_min
      set step_min = "$&step"
    end
  end
  set c_prev = "$&cp"
end

* high mode at 7.68 GHz at the bank's ends, for its Q
alter vmode dc = $high
foreach code 0 31
  let level = ($code / 31) * $high
  alter vb0 dc = $&level
  alter vb1 dc = $&level
  alter vb2 dc = $&level
  alter vb3 dc = $&level
  alter vb4 dc = $&level
  ac lin 1 7.68g 7.68g
  let y = (i(vn) - i(vp)) / 2 / (v(drive_p) - v(drive_n))
  let qp = imag(y) / real(y)
  set q_1_{$code} = "$&qp"
end

* The extracted wiring couples the secondary to the primary, so the secondary gets its own sweep.
alter @vp[acmag] = 0
alter @vn[acmag] = 0
alter @isec[acmag] = 1
ac lin 1 7.68g 7.68g
let rs = real(v(s_p) - v(s_n))
set ron = "$&rs"

* largest and smallest step over the mean step, and the code the largest step goes to
let mean_step = ($c_0_31 - $c_0_0) / 31
let step_max_ratio = $step_max / mean_step
let step_min_ratio = $step_min / mean_step
let step_max_to = $step_max_to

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
print step_max_ratio step_min_ratio step_max_to
.endc
.end
