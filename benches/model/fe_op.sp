* model parameters: operating point of the front end, for the other decks

.include common.spice
.include front_end.spice

.control
set num_threads=1
op
let vcm_v = v(vcm)
let slicer_cm_v = (v(sp) + v(sn)) / 2
let ctle1_cm_v = (v(c1p) + v(c1n)) / 2
let ctle2_cm_v = (v(c2p) + v(c2n)) / 2
let dac_cm_v = (v(tap) + v(tan)) / 2
let front_end_ma = -i(vsupply) * 1000
echo mp op vcm_v $&vcm_v
echo mp op slicer_cm_v $&slicer_cm_v
echo mp op ctle1_cm_v $&ctle1_cm_v
echo mp op ctle2_cm_v $&ctle2_cm_v
echo mp op dac_cm_v $&dac_cm_v
echo mp op front_end_ma $&front_end_ma

* The node voltages seed the small-signal deck, whose every analysis
* otherwise starts from zero and needs gmin stepping.
set filetype=ascii
write front_end_op.raw
.endc

.end
