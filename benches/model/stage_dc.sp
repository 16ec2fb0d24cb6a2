* model parameters: large-signal DC transfer of ctle1 and ctle2 at every code

.include common.spice
.include stage_inputs.spice

* supply, bias and code
* In this kit's HSPICE mode a DC sweep of these stages needs gmin stepping at
* every point, so the input is a slow ramp instead: 1.2 V in 48 us, against
* settling times of nanoseconds, agrees with a DC sweep within 0.2 mV. The
* ramp runs up and down in turn, and each code holds for 50 us: 2 us at the
* last ramp's end after the code lines switch, then the next ramp. Most of
* the iterations at ff_n40C_1v89 go into the code switches, so the codes run
* in Gray order, one line switching at a time, with 10 ns edges.
.param code_time=50u settle=2u edge=10n
vsupply vdd 0 {vdd}
vdiff diff 0 pwl(0 -0.6 {settle} -0.6 {code_time} 0.6 {code_time + settle} 0.6 {2 * code_time} -0.6) r=0
vcode0 code0 0 pulse(0 {vdd} {code_time} {edge} {edge} {2 * code_time - edge} {4 * code_time})
vcode1 code1 0 pulse(0 {vdd} {2 * code_time} {edge} {edge} {4 * code_time - edge} {8 * code_time})
vcode2 code2 0 pulse(0 {vdd} {4 * code_time} {edge} {edge} {8 * code_time - edge} {16 * code_time})
vcode3 code3 0 pulse(0 {vdd} {8 * code_time} {edge} {edge} {16 * code_time - edge} {32 * code_time})
xsource_a ibias_a bias_source
xbias_a ibias_a ib_a1 ib_a2 ib_a3 ib_a4 ib_a5 ib_a6 ib_a7 ib_a8 vcm vdd 0 bias
xsource_b ibias_b bias_source
xbias_b ibias_b ib_b1 ib_b2 ib_b3 ib_b4 ib_b5 ib_b6 ib_b7 ib_b8 vcm_b vdd 0 bias

* ctle1 driven around vcm, loaded by ctle2
eat_p a_in_p vcm diff 0 0.5
eat_n a_in_n vcm diff 0 -0.5
xa1 a_in_p a_in_n a1p a1n code0 code1 code2 code3 0 vcm ib_a4 vdd 0 ctle1
xa2 a1p a1n a2p a2n code0 code1 code2 code3 ib_a5 vdd 0 ctle2
cw_a1p a1p 0 10f
cw_a1n a1n 0 10f

* ctle2 driven around ctle1's output common mode, loaded by the VGA
* The common mode is the front end's operating point at code 0. A ctle1 held
* at zero input on every code gave ctle2's curves within 0.003 mV at their
* centres and 0.54 mV at their first points, and cost over a third of the
* deck's CPU time.
vcm_b cm_b 0 {ctle1_cm}
ebt_p b_in_p cm_b diff 0 0.5
ebt_n b_in_n cm_b diff 0 -0.5
xb2 b_in_p b_in_n b2p b2n code0 code1 code2 code3 ib_b1 vdd 0 ctle2
xb3 b2p b2n b3p b3n 0 0 0 ib_b2 vdd 0 vga
cw_b2p b2p 0 10f
cw_b2n b2n 0 10f

.csparam code_time = {code_time}
.csparam settle = {settle}
* Device bypass moves no point by more than 0.4 mV. Gear integration keeps the
* first point after a code switch within 0.35 mV of the deck with 100 ns edges
* and the trapezoidal rule, where the trapezoidal rule left up to 1 mV.
.options klu bypass=1 method=gear
.tran 1u {16 * code_time} 0 1u

.control
set num_threads=1
run
linearize v(diff) v(a1p) v(a1n) v(b2p) v(b2n)
let input = v(diff)
let out1 = v(a1p) - v(a1n)
let out2 = v(b2p) - v(b2n)
let points = 49
let slot = 0
while slot < 16
  let code = 0
  let weight = 1
  while weight < 16
    let code = code + weight * ((floor(slot / weight) + floor(slot / (2 * weight))) % 2)
    let weight = 2 * weight
  end
  let first = floor((slot * code_time + settle) / 1e-6 + 0.5)
  let last = first + points - 1
  if slot % 2 eq 0
    let part0 = input[first, last]
    let part1 = out1[first, last]
    let part2 = out2[first, last]
  else
    let part0 = input[last, first]
    let part1 = out1[last, first]
    let part2 = out2[last, first]
  end
  if slot eq 0
    echo mp stage_dc_in_v $&part0
  end
  echo mp stage_dc ctle1 $&code $&part1
  echo mp stage_dc ctle2 $&code $&part2
  let slot = slot + 1
end
.endc

.end
