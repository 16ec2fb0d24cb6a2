* model parameters: threshold DAC transfer over its 128 codes

.include common.spice

* supply, bias and code
* Channel A counts through u = c + 64 in offset binary, one code every 30 ns
* (seven time constants of the DAC's load and decoupling). A DC sweep would
* need gmin stepping at every code.
.param hold=30n edge=100p
vsupply vdd 0 {vdd}
xsource ibias_in bias_source
xbias ibias_in ib_ctle1 ib_ctle2 ib_vga ib_dac ib_pi_d ib_pi_m ib_cb_d ib_cb_m vcm vdd 0 bias
va0 a0 0 pulse(0 {vdd} {hold} {edge} {edge} {hold - edge} {2 * hold})
va1 a1 0 pulse(0 {vdd} {2 * hold} {edge} {edge} {2 * hold - edge} {4 * hold})
va2 a2 0 pulse(0 {vdd} {4 * hold} {edge} {edge} {4 * hold - edge} {8 * hold})
va3 a3 0 pulse(0 {vdd} {8 * hold} {edge} {edge} {8 * hold - edge} {16 * hold})
va4 a4 0 pulse(0 {vdd} {16 * hold} {edge} {edge} {16 * hold - edge} {32 * hold})
va5 a5 0 pulse(0 {vdd} {32 * hold} {edge} {edge} {32 * hold - edge} {64 * hold})
va6 a6 0 pulse({vdd} 0 {64 * hold} {edge} {edge} {64 * hold - edge} {128 * hold})

* channel A into error slicer 1's threshold gates, channel B at code 0 into the monitor's
xdac a0 a1 a2 a3 a4 a5 a6 0 0 0 0 0 0 0 ib_dac tap tan tbp tbn vdd 0 thr_dac
cgate_a_p tap 0 8f      $ est. slicer threshold gate
cgate_a_n tan 0 8f      $ est. slicer threshold gate
cgate_b_p tbp 0 8f      $ est. slicer threshold gate
cgate_b_n tbn 0 8f      $ est. slicer threshold gate

.csparam hold = {hold}
.tran 1n {128 * hold} 0 5n

.control
set num_threads=1
run
let difference = v(tap) - v(tan)
let middle = (v(tap) + v(tan)) / 2
let k = 0
while k < 128
  let code = k - 64
  let at_time = (k + 1) * hold - 1e-9
  let out_v = -1e3
  let common_v = -1e3
  meas tran out_v find difference at=$&at_time
  meas tran common_v find middle at=$&at_time
  echo mp dac $&code $&out_v $&common_v
  let k = k + 1
end
.endc

.end
