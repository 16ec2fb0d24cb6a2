ctle_ac_stage: stage and array unit figures for the equaliser tool

* bench supply, input and bias
vsupply vdd 0 {vdd}
vcm vcm 0 {0.69*vdd}
vsignal_p source_p vcm dc 0 ac 0
vsignal_n source_n vcm dc 0 ac 0
rsource_p source_p in_p 25
rsource_n source_n in_n 25
ibias1 vdd ibias1 50u
ibias2 vdd ibias2 50u

* top code
vhigh high 0 {vdd}
vlow low 0 0

xctle1 in_p in_n mid_p mid_n high high high high low vcm ibias1 vdd 0 ctle1
xctle2 mid_p mid_n out_p out_n high high high high ibias2 vdd 0 ctle2

* VGA input estimate
cvga_p out_p 0 40f
cvga_n out_n 0 40f
cwire_vga_p out_p 0 15f      $ est. wire
cwire_vga_n out_n 0 15f      $ est. wire

* Differential test currents into each stage's outputs, off in the op
iprobe1 mid_p mid_n dc 0 ac 0
iprobe2 out_p out_n dc 0 ac 0

* array units alone, as the arrays use them, each at two sizes so the tool
* can size its own units
vunit unit_top 0 0.1
xunit_res unit_top 0 0 sky130_fd_pr__res_high_po w=2.85 l=1.98
vlong long_top 0 0.1
xlong_res long_top 0 0 sky130_fd_pr__res_high_po w=2.85 l=2.98
vunit_ac unit_ac 0 dc 0 ac 0
xunit_sub unit_ac unit_ac 0 sky130_fd_pr__res_high_po w=2.85 l=1.98
vlong_ac long_ac 0 dc 0 ac 0
xlong_sub long_ac long_ac 0 sky130_fd_pr__res_high_po w=2.85 l=2.98
vmim mim 0 dc 0 ac 0
xunit_cap mim 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
vsmall small 0 dc 0 ac 0
xsmall_cap small 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* Leg switch at the source-node level, set from the stage's own op below
vleg_source leg_source 0 0.3
vleg_drain leg_drain leg_source 0.01
xleg_switch leg_drain vdd leg_source 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcap_drain cap_drain 0 0.01
xcap_switch cap_drain vdd 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
voff_drain off_drain 0 dc 0 ac 0
xoff_switch off_drain 0 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
setplot const
let source_level = 0
op
let source_level[0] = v(xctle1.sa)
alter vleg_source dc = $&source_level
op

let gm1 = @m.xctle1.xinput_p.msky130_fd_pr__nfet_01v8[gm]
let gm2 = @m.xctle2.xinput_p.msky130_fd_pr__nfet_01v8[gm]
let side1 = @m.xctle1.xswitch_p.msky130_fd_pr__nfet_01v8[id]
let side2 = @m.xctle2.xswitch_p.msky130_fd_pr__nfet_01v8[id]
let load1 = (v(vdd) - v(mid_n)) / side1
let load2 = (v(vdd) - v(out_n)) / side2

* Source node of each stage without its arrays. The capacitance to ground
* takes the input device's junction and body terms, the tail's drain side
* and the 5 fF of wire in the stage. The input device's gate-to-source part
* is printed on its own, because the gate carries the signal.
let source1 = @m.xctle1.xinput_p.msky130_fd_pr__nfet_01v8[capbs] - @m.xctle1.xinput_p.msky130_fd_pr__nfet_01v8[csb] + @m.xctle1.xtail_p.msky130_fd_pr__nfet_01v8[cdd] + @m.xctle1.xtail_p.msky130_fd_pr__nfet_01v8[capbd] + @m.xctle1.xtail_p.msky130_fd_pr__nfet_01v8[cgdo] + 5e-15
let gate_source1 = -@m.xctle1.xinput_p.msky130_fd_pr__nfet_01v8[csg] + @m.xctle1.xinput_p.msky130_fd_pr__nfet_01v8[cgso]
let gmb1 = @m.xctle1.xinput_p.msky130_fd_pr__nfet_01v8[gmbs]
let gds1 = @m.xctle1.xinput_p.msky130_fd_pr__nfet_01v8[gds]
let tail1 = @m.xctle1.xtail_p.msky130_fd_pr__nfet_01v8[gds]
let source2 = @m.xctle2.xinput_p.msky130_fd_pr__nfet_01v8[capbs] - @m.xctle2.xinput_p.msky130_fd_pr__nfet_01v8[csb] + @m.xctle2.xtail_p.msky130_fd_pr__nfet_01v8[cdd] + @m.xctle2.xtail_p.msky130_fd_pr__nfet_01v8[capbd] + @m.xctle2.xtail_p.msky130_fd_pr__nfet_01v8[cgdo] + 5e-15
let gate_source2 = -@m.xctle2.xinput_p.msky130_fd_pr__nfet_01v8[csg] + @m.xctle2.xinput_p.msky130_fd_pr__nfet_01v8[cgso]
let gmb2 = @m.xctle2.xinput_p.msky130_fd_pr__nfet_01v8[gmbs]
let gds2 = @m.xctle2.xinput_p.msky130_fd_pr__nfet_01v8[gds]
let tail2 = @m.xctle2.xtail_p.msky130_fd_pr__nfet_01v8[gds]
let unit_res = 0.1 / -i(vunit)
let unit_res_per_um = 0.1 / -i(vlong) - unit_res
let leg_ron_um = 0.01 / -i(vleg_drain) * 4
let cap_ron_um = 0.01 / -i(vcap_drain) * 8
let cm1 = (v(mid_p) + v(mid_n)) / 2
let cm2 = (v(out_p) + v(out_n)) / 2

echo "gm1_s = $&gm1"
echo "gm2_s = $&gm2"
echo "load1_ohm = $&load1"
echo "load2_ohm = $&load2"
echo "source1_f = $&source1"
echo "source2_f = $&source2"
echo "gate_source1_f = $&gate_source1"
echo "gate_source2_f = $&gate_source2"
echo "gmb1_s = $&gmb1"
echo "gmb2_s = $&gmb2"
echo "gds1_s = $&gds1"
echo "gds2_s = $&gds2"
echo "tail1_s = $&tail1"
echo "tail2_s = $&tail2"
echo "unit_res_ohm = $&unit_res"
echo "unit_res_ohm_per_um = $&unit_res_per_um"
echo "leg_ron_ohm_um = $&leg_ron_um"
echo "cap_ron_ohm_um = $&cap_ron_um"
echo "source_level_v = $&source_level"
echo "out1_cm_v = $&cm1"
echo "out2_cm_v = $&cm2"

* Each output's capacitance per side from a differential test current. The
* source pushes its current into the second node, so the pair reads -2 Z.
alter iprobe1 ac = 1
alter vunit_ac ac = 1
alter vlong_ac ac = 1
alter vmim ac = 1
alter vsmall ac = 1
alter voff_drain ac = 1
ac lin 1 1e9 1e9
let side_admittance = 2 / (v(mid_n) - v(mid_p))
let load1_c = imag(side_admittance) / (2 * pi * 1e9)
let unit_sub = -imag(i(vunit_ac)) / (2 * pi * 1e9)
let unit_sub_per_um = -imag(i(vlong_ac)) / (2 * pi * 1e9) - unit_sub
let unit_cap = -imag(i(vmim)) / (2 * pi * 1e9)
let small_cap = -imag(i(vsmall)) / (2 * pi * 1e9)
let off_per_um = -imag(i(voff_drain)) / (2 * pi * 1e9) / 8

* A MIM unit reads C = ca (a + grow)^2 for a square of side a, so the
* square roots of the two sizes give the area term and the edge growth.
let root_step = (sqrt(unit_cap) - sqrt(small_cap)) / 6
let mim_per_um2 = root_step * root_step
let mim_grow = sqrt(small_cap) / root_step - 4
echo "load1_f = $&load1_c"
echo "unit_res_sub_f = $&unit_sub"
echo "unit_res_sub_f_per_um = $&unit_sub_per_um"
echo "unit_cap_f = $&unit_cap"
echo "mim_f_per_um2 = $&mim_per_um2"
echo "mim_grow_um = $&mim_grow"
echo "switch_off_f_per_um = $&off_per_um"

alter iprobe1 ac = 0
alter iprobe2 ac = 1
ac lin 1 1e9 1e9
let side_admittance = 2 / (v(out_n) - v(out_p))
let load2_c = imag(side_admittance) / (2 * pi * 1e9)
echo "load2_f = $&load2_c"
.endc

.end
