* Tristeq threshold DAC testbench: transfer at the outputs, then referred through a slicer

.param vcm_in=1.25 vdiff=0
.param a0=0 a1=0 a2=0 a3=0 a4=0 a5=0 a6=0

* supplies and bias
vdd_dac vdd 0 {vdd}
vdd_slicer vdd_slicer 0 {vdd}
vdd_bench vdd_bench 0 {vdd}
ibias vdd_bench ibias 50u

* channel A code, channel B held at zero
vcode0 a0 0 {a0*vdd}
vcode1 a1 0 {a1*vdd}
vcode2 a2 0 {a2*vdd}
vcode3 a3 0 {a3*vdd}
vcode4 a4 0 {a4*vdd}
vcode5 a5 0 {a5*vdd}
vcode6 a6 0 {a6*vdd}

xdut a0 a1 a2 a3 a4 a5 a6 0 0 0 0 0 0 0 ibias thr_a_p thr_a_n thr_b_p thr_b_n vdd 0 thr_dac

* channel B sees the monitor's threshold gates
cgate_b_p thr_b_p 0 8f
cgate_b_n thr_b_n 0 8f

* clock through a real edge
vclock clock_source 0 pulse({vdd} 0 0.475n 50p 50p 450p 1n)
rclock clock_source clock_in 50
xclock_p clk clock_in vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xclock_n clk clock_in 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* slicer on channel A, trim at code 0
vin_p source_p 0 {vcm_in + vdiff/2}
vin_n source_n 0 {vcm_in - vdiff/2}
rsource_p source_p in_p 200
rsource_n source_n in_n 200
xslicer in_p in_n thr_a_p thr_a_n clk 0 0 0 0 0 0 q qb vdd_slicer 0 slicer
cload_q q 0 4f
cload_qb qb 0 4f

.tran 10p 3.5n

.control
set num_threads=1

let code = 0
let u = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let bit4 = 0
let bit5 = 0
let bit6 = 0
let out = vector(128)
let common = vector(128)
let supply = vector(128)

* transfer of channel A over all codes
let k = 0
while k lt 128
  let code = k - 64
  let u = k
  let bit0 = u - 2*floor(u/2)
  let bit1 = floor(u/2) - 2*floor(u/4)
  let bit2 = floor(u/4) - 2*floor(u/8)
  let bit3 = floor(u/8) - 2*floor(u/16)
  let bit4 = floor(u/16) - 2*floor(u/32)
  let bit5 = floor(u/32) - 2*floor(u/64)
  let bit6 = 1 - floor(u/64)
  alterparam a0 = $&bit0
  alterparam a1 = $&bit1
  alterparam a2 = $&bit2
  alterparam a3 = $&bit3
  alterparam a4 = $&bit4
  alterparam a5 = $&bit5
  alterparam a6 = $&bit6
  reset
  op
  let out[k] = v(thr_a_p) - v(thr_a_n)
  let common[k] = (v(thr_a_p) + v(thr_a_n))/2
  let supply[k] = -i(vdd_dac)
  destroy all
  let k = k + 1
end

* step, linearity and monotonicity
let step = (out[127] - out[0])/127
let worst_dnl = 0
let monotonic = 1
let k = 1
while k lt 128
  let dnl = abs((out[k] - out[k-1])/step - 1)
  if dnl gt worst_dnl
    let worst_dnl = dnl
  end
  if out[k] le out[k-1]
    let monotonic = 0
  end
  let k = k + 1
end
let zero_mv = out[64]*1000
let step_mv = step*1000
let positive_mv = out[127]*1000
let negative_mv = out[0]*1000
let common_low = vecmin(common)
let common_high = vecmax(common)
let supply_ua = vecmax(supply)*1e6
echo "dac_step_mv = $&step_mv"
echo "dac_zero_mv = $&zero_mv"
echo "dac_positive_mv = $&positive_mv"
echo "dac_negative_mv = $&negative_mv"
echo "dac_dnl_lsb = $&worst_dnl"
echo "dac_monotonic = $&monotonic"
echo "dac_common_low_v = $&common_low"
echo "dac_common_high_v = $&common_high"
echo "supply_ua = $&supply_ua"

* slicer trip point at five codes
* Each trip is found by bisection on the input difference over +-600 mV.
let probe_codes = vector(5)
let probe_codes[0] = -64
let probe_codes[1] = -32
let probe_codes[2] = 0
let probe_codes[3] = 32
let probe_codes[4] = 63
let trips = vector(5)
let inside = vector(5)
let trips_valid = 1
let low = 0
let high = 0
let mid = 0
let one = 0
let p = 0
while p lt 5
  let u = probe_codes[p] + 64
  let bit0 = u - 2*floor(u/2)
  let bit1 = floor(u/2) - 2*floor(u/4)
  let bit2 = floor(u/4) - 2*floor(u/8)
  let bit3 = floor(u/8) - 2*floor(u/16)
  let bit4 = floor(u/16) - 2*floor(u/32)
  let bit5 = floor(u/32) - 2*floor(u/64)
  let bit6 = 1 - floor(u/64)
  alterparam a0 = $&bit0
  alterparam a1 = $&bit1
  alterparam a2 = $&bit2
  alterparam a3 = $&bit3
  alterparam a4 = $&bit4
  alterparam a5 = $&bit5
  alterparam a6 = $&bit6
  let low = -0.6
  let high = 0.6
  let s = 0
  while s lt 13
    let mid = (low + high)/2
    alterparam vdiff = $&mid
    reset
    run
    let held = v(q) - v(qb)
    let one = held[length(held) - 1] gt 0
    destroy all
    if one
      let high = mid
    else
      let low = mid
    end
    let s = s + 1
  end
  let trips[p] = (low + high)/2
  if (low lt -0.599) or (high gt 0.599)
    let trips_valid = 0
  else
    let inside[p] = 1
  end
  let p = p + 1
end

* referred figures
* At slow and cold corners the threshold pair can outweigh any input at the end codes, so the
* trips at half scale are printed on their own.
if inside[1] and inside[2] and inside[3]
  let half_positive_mv = (trips[3] - trips[2])*1000
  let half_negative_mv = (trips[1] - trips[2])*1000
  echo "referred_half_positive_mv = $&half_positive_mv"
  echo "referred_half_negative_mv = $&half_negative_mv"
end
if trips_valid
  let referred_positive_mv = (trips[4] - trips[2])*1000
  let referred_negative_mv = (trips[0] - trips[2])*1000
  let referred_step_mv = (trips[4] - trips[0])/127*1000
  let referred_monotonic = (trips[1] gt trips[0]) and (trips[2] gt trips[1]) and (trips[3] gt trips[2]) and (trips[4] gt trips[3])
  let slicer_gain = (trips[4] - trips[0])/(out[127] - out[0])
  echo "referred_positive_mv = $&referred_positive_mv"
  echo "referred_negative_mv = $&referred_negative_mv"
  echo "referred_step_mv = $&referred_step_mv"
  echo "referred_monotonic = $&referred_monotonic"
  echo "slicer_gain = $&slicer_gain"
else
  echo "a slicer trip point lies outside the 600 mV search range"
end
.endc

.end
