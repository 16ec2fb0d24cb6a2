ctle1_ac: first CTLE stage alone at its top code, fed and loaded as in the lane

* The second stage and its arrays are the load, and the termination and pad
* feed the input, so they come from the tree rather than from the cells
* under judgement.
.include $ROOT/spice/rx_term.spice
.include $ROOT/spice/ctle2.spice
.include $ROOT/spice/ctle2_rdeg.spice
.include $ROOT/spice/ctle2_cdeg.spice

* bench supply, input and bias
vsupply vdd 0 {vdd}
vcm vcm 0 {0.69*vdd}
vsignal_p source_p vcm dc 0 ac 0.5
vsignal_n source_n vcm dc 0 ac 0.5 180
rchannel_p source_p pad_p 50
rchannel_n source_n pad_n 50
ibias1 vdd ibias1 50u
ibias2 vdd ibias2 50u

* top code on both stages, as the lane drives one code to both
vhigh high 0 {vdd}
vlow low 0 0

xterm pad_p pad_n vcm vdd 0 rx_term
cw_pad_p pad_p 0 30f      $ est. wire: pad to ctle1, 150 um
cw_pad_n pad_n 0 30f      $ est. wire: pad to ctle1, 150 um
xctle1 pad_p pad_n c1p c1n high high high high low vcm ibias1 vdd 0 ctle1
cw_c1p c1p 0 10f          $ est. wire: ctle1 to ctle2, 50 um
cw_c1n c1n 0 10f          $ est. wire: ctle1 to ctle2, 50 um
xctle2 c1p c1n c2p c2n high high high high ibias2 vdd 0 ctle2
cw_c2p c2p 0 10f          $ est. wire: ctle2 to the VGA, 50 um
cw_c2n c2n 0 10f          $ est. wire: ctle2 to the VGA, 50 um
cvga_p c2p 0 40f          $ VGA input estimate
cvga_n c2n 0 40f          $ VGA input estimate

.control
set num_threads=1

* Each figure is kept as a variable, because a plot goes out of scope with
* the next analysis. The gain runs from the stage's input pins to its
* outputs.
op
let common_mode = (v(c1p) + v(c1n)) / 2
set out_cm = "$&common_mode"
ac lin 1 1e3 1e3
let gain = mag((v(c1p) - v(c1n)) / (v(pad_p) - v(pad_n)))
set gain_dc = "$&gain"
ac lin 1 1e9 1e9
let gain = mag((v(c1p) - v(c1n)) / (v(pad_p) - v(pad_n)))
set gain_hf = "$&gain"
let stage_dc = $gain_dc
let stage_hf = $gain_hf

* Both gains must be positive numbers before anything is printed, so a
* failed run prints no figure.
if stage_dc > 0 & stage_hf > 0
  let boost = 20 * log10(stage_hf / stage_dc)
  let dc_gain = 20 * log10(stage_dc)
  let gain_1ghz = 20 * log10(stage_hf)
  echo "boost_db = $&boost"
  echo "dc_gain_db = $&dc_gain"
  echo "gain_1ghz_db = $&gain_1ghz"
  echo "out_cm_v = $out_cm"
else
  echo "error: a gain of the ctle1_ac run is not positive"
end
.endc

.end
