ctle_ac: both CTLE stages in cascade at all 16 codes

* bench supply, input and bias
vsupply vdd 0 {vdd}
vmeter1 vdd vdd1 0
vmeter2 vdd vdd2 0
vcm vcm 0 {0.69*vdd}
vsignal_p source_p vcm dc 0 ac 0.5
vsignal_n source_n vcm dc 0 ac 0.5 180
rsource_p source_p in_p 25
rsource_n source_n in_n 25
ibias1 vdd ibias1 50u
ibias2 vdd ibias2 50u

* one code for both stages, stepped by the control loop below
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vmute mute 0 0

xctle1 in_p in_n mid_p mid_n code0 code1 code2 code3 mute vcm ibias1 vdd1 0 ctle1
xctle2 mid_p mid_n out_p out_n code0 code1 code2 code3 ibias2 vdd2 0 ctle2

* VGA input estimate
cvga_p out_p 0 40f
cvga_n out_n 0 40f
cwire_vga_p out_p 0 15f      $ est. wire
cwire_vga_n out_n 0 15f      $ est. wire

* Every operating point of this deck needs gmin or source stepping, and at ff and -40 C both
* gmin methods fail before source stepping succeeds. Going straight to source stepping cuts the
* ff run to a third, while ss at -40 C falls back to a transient operating point for a few codes.
.option klu noopiter gminsteps=0

.control
set num_threads=1

* Vectors that live across the runs are made in the const plot and only
* changed by index afterwards, because a plain let would make a new copy
* in the current plot.
setplot const
let supply = 0
let twopi = 2 * pi
let gain_dc = vector(16)
let gain_hf = vector(16)
let gain1_dc = vector(16)
let gain1_hf = vector(16)
let delay = vector(16)
let code = 0
let delay_step = 0
let k = 1
let muted_cm = 0
let muted_current = 0
let supply[0] = @vsupply[dc]

while code < 16
  let bit0 = (code % 2) * supply
  let bit1 = (floor(code / 2) % 2) * supply
  let bit2 = (floor(code / 4) % 2) * supply
  let bit3 = (floor(code / 8) % 2) * supply
  alter vcode0 dc = $&bit0
  alter vcode1 dc = $&bit1
  alter vcode2 dc = $&bit2
  alter vcode3 dc = $&bit3

  * Every analysis solves the operating point again, which is most of its cost, so the gain at
  * 1 kHz is taken only at the two codes whose boost is printed.
  if code = 0 | code = 15
    ac lin 1 1e3 1e3
    let gain_dc[code] = mag(v(out_p) - v(out_n))
    let gain1_dc[code] = mag(v(mid_p) - v(mid_n))
  end

  * Three points around 1 GHz give the gain and the group delay. The phase
  * step between neighbours is far below pi, so no unwrapping is needed.
  ac lin 3 0.99e9 1.01e9
  let cascade = v(out_p) - v(out_n)
  let first = v(mid_p) - v(mid_n)
  let gain_hf[code] = mag(cascade[1])
  let gain1_hf[code] = mag(first[1])
  let step = ph(cascade[2] / cascade[0])
  let delay[code] = -step / (twopi * 0.02e9)
  let code[0] = code + 1
end

* operating point at the top code, muted and then in mission mode
alter vmute dc = $&supply
op
let muted_cm[0] = (v(mid_p) + v(mid_n)) / 2
let muted_current[0] = i(vmeter1) * 1000
alter vmute dc = 0
op
let out1_cm = (v(mid_p) + v(mid_n)) / 2
let out2_cm = (v(out_p) + v(out_n)) / 2
let current1_ma = i(vmeter1) * 1000
let current2_ma = i(vmeter2) * 1000

let boost = 20 * log10(gain_hf[15] / gain_dc[15])
let boost1 = 20 * log10(gain1_hf[15] / gain1_dc[15])
let boost2 = boost - boost1
let boost_low = 20 * log10(gain_hf[0] / gain_dc[0])
let dc_gain_top = 20 * log10(gain_dc[15])
let dc_gain_low = 20 * log10(gain_dc[0])
let k[0] = 1
while k < 16
  let change = abs(delay[k] - delay[k - 1])
  if change > delay_step
    let delay_step[0] = change
  end
  let k[0] = k + 1
end
let delay_step_ps = delay_step * 1e12

* Every gain must be a positive number before anything is printed, so a
* failed run prints no figure.
let valid = 1
let k[0] = 0
while k < 16
  if gain_hf[k] <= 0 | gain1_hf[k] <= 0
    let valid[0] = 0
  end
  let k[0] = k + 1
end
if gain_dc[0] <= 0 | gain_dc[15] <= 0 | gain1_dc[0] <= 0 | gain1_dc[15] <= 0
  let valid[0] = 0
end
if valid > 0
  echo "boost_db = $&boost"
  echo "boost1_db = $&boost1"
  echo "boost2_db = $&boost2"
  echo "boost_code0_db = $&boost_low"
  echo "dc_gain_top_db = $&dc_gain_top"
  echo "dc_gain_code0_db = $&dc_gain_low"
  echo "group_delay_step_ps = $&delay_step_ps"
  echo "out1_cm_v = $&out1_cm"
  echo "out2_cm_v = $&out2_cm"
  echo "out1_cm_muted_v = $&muted_cm"
  echo "current1_muted_ma = $&muted_current"
  echo "current1_ma = $&current1_ma"
  echo "current2_ma = $&current2_ma"
else
  echo "error: a gain of the ctle_ac sweep is not positive"
end
print gain_hf gain1_hf delay
.endc

.end
