Gain stage gain steps, flatness, swing and common mode

vdd vdd 0 {vdd}
vdd_top vdd_top 0 {vdd}
vcm cm 0 dc 1.275

* one stage per gain code, each driven through the previous stage's load resistance
* and loaded by four slicer inputs, 15 fF a side each (est.)
xdut0 in_p0 in_n0 out_p0 out_n0 b0 b0 b0 ib0 vdd 0 vga
iib0 0 ib0 50u
vsp0 sp0 cm dc 0 ac 0.5
vsn0 sn0 cm dc 0 ac -0.5
rsp0 sp0 in_p0 260
rsn0 sn0 in_n0 260
cslicer_p0 out_p0 0 60f
cslicer_n0 out_n0 0 60f

xdut1 in_p1 in_n1 out_p1 out_n1 b1 b0 b0 ib1 vdd 0 vga
iib1 0 ib1 50u
vsp1 sp1 cm dc 0 ac 0.5
vsn1 sn1 cm dc 0 ac -0.5
rsp1 sp1 in_p1 260
rsn1 sn1 in_n1 260
cslicer_p1 out_p1 0 60f
cslicer_n1 out_n1 0 60f

xdut2 in_p2 in_n2 out_p2 out_n2 b0 b1 b0 ib2 vdd 0 vga
iib2 0 ib2 50u
vsp2 sp2 cm dc 0 ac 0.5
vsn2 sn2 cm dc 0 ac -0.5
rsp2 sp2 in_p2 260
rsn2 sn2 in_n2 260
cslicer_p2 out_p2 0 60f
cslicer_n2 out_n2 0 60f

xdut3 in_p3 in_n3 out_p3 out_n3 b1 b1 b0 ib3 vdd 0 vga
iib3 0 ib3 50u
vsp3 sp3 cm dc 0 ac 0.5
vsn3 sn3 cm dc 0 ac -0.5
rsp3 sp3 in_p3 260
rsn3 sn3 in_n3 260
cslicer_p3 out_p3 0 60f
cslicer_n3 out_n3 0 60f

xdut4 in_p4 in_n4 out_p4 out_n4 b0 b0 b1 ib4 vdd 0 vga
iib4 0 ib4 50u
vsp4 sp4 cm dc 0 ac 0.5
vsn4 sn4 cm dc 0 ac -0.5
rsp4 sp4 in_p4 260
rsn4 sn4 in_n4 260
cslicer_p4 out_p4 0 60f
cslicer_n4 out_n4 0 60f

xdut5 in_p5 in_n5 out_p5 out_n5 b1 b0 b1 ib5 vdd 0 vga
iib5 0 ib5 50u
vsp5 sp5 cm dc 0 ac 0.5
vsn5 sn5 cm dc 0 ac -0.5
rsp5 sp5 in_p5 260
rsn5 sn5 in_n5 260
cslicer_p5 out_p5 0 60f
cslicer_n5 out_n5 0 60f

xdut6 in_p6 in_n6 out_p6 out_n6 b0 b1 b1 ib6 vdd_top 0 vga
iib6 0 ib6 50u
vsp6 sp6 cm dc 0 ac 0.5
vsn6 sn6 cm dc 0 ac -0.5
rsp6 sp6 in_p6 260
rsn6 sn6 in_n6 260
cslicer_p6 out_p6 0 60f
cslicer_n6 out_n6 0 60f

vb0 b0 0 0
vb1 b1 0 {vdd}

* large signal copy at code 6, twice the swing the previous stage can give
xswing in_ps in_ns out_ps out_ns b0 b1 b1 ibs vdd 0 vga
iibs 0 ibs 50u
vssp ssp cm dc 0 sin(0 0.5 500meg)
vssn ssn cm dc 0 sin(0 -0.5 500meg)
rssp ssp in_ps 260
rssn ssn in_ns 260
cslicer_ps out_ps 0 60f
cslicer_ns out_ns 0 60f

.control
set num_threads=1

* output common mode over the input common mode range
dc vcm 1.10 1.45 0.175
let out_cm = (v(out_p6) + v(out_n6)) / 2
let out_cm_min_v = vecmin(out_cm)
let out_cm_max_v = vecmax(out_cm)
if out_cm_min_v < 0.3 or out_cm_max_v > vdd_top[0]
  echo "vga_ac: no operating point"
  quit 1
end
echo "out_cm_min_v = $&out_cm_min_v"
echo "out_cm_max_v = $&out_cm_max_v"

op
let supply_ma = -i(vdd_top) * 1e3
echo "supply_ma = $&supply_ma"

ac dec 40 10meg 1.5g
let g0 = vdb(out_p0, out_n0) - vdb(in_p0, in_n0)
let g1 = vdb(out_p1, out_n1) - vdb(in_p1, in_n1)
let g2 = vdb(out_p2, out_n2) - vdb(in_p2, in_n2)
let g3 = vdb(out_p3, out_n3) - vdb(in_p3, in_n3)
let g4 = vdb(out_p4, out_n4) - vdb(in_p4, in_n4)
let g5 = vdb(out_p5, out_n5) - vdb(in_p5, in_n5)
let g6 = vdb(out_p6, out_n6) - vdb(in_p6, in_n6)

let gain = vector(7)
let flat = vector(7)
let gain[0] = g0[0]
let flat[0] = max(vecmax(g0) - g0[0], g0[0] - vecmin(g0))
let gain[1] = g1[0]
let flat[1] = max(vecmax(g1) - g1[0], g1[0] - vecmin(g1))
let gain[2] = g2[0]
let flat[2] = max(vecmax(g2) - g2[0], g2[0] - vecmin(g2))
let gain[3] = g3[0]
let flat[3] = max(vecmax(g3) - g3[0], g3[0] - vecmin(g3))
let gain[4] = g4[0]
let flat[4] = max(vecmax(g4) - g4[0], g4[0] - vecmin(g4))
let gain[5] = g5[0]
let flat[5] = max(vecmax(g5) - g5[0], g5[0] - vecmin(g5))
let gain[6] = g6[0]
let flat[6] = max(vecmax(g6) - g6[0], g6[0] - vecmin(g6))

if vecmin(gain) < -20 or vecmax(gain) > 20
  echo "vga_ac: gain out of any sensible range"
  quit 1
end

let steps = gain[1,6] - gain[0,5]
let step_min_db = vecmin(steps)
let step_max_db = vecmax(steps)
let flat_db = vecmax(flat)
let range_db = gain[6] - gain[0]
let gain_code0_db = gain[0]
echo "gain_code0_db = $&gain_code0_db"
let gain_code1_db = gain[1]
echo "gain_code1_db = $&gain_code1_db"
let gain_code2_db = gain[2]
echo "gain_code2_db = $&gain_code2_db"
let gain_code3_db = gain[3]
echo "gain_code3_db = $&gain_code3_db"
let gain_code4_db = gain[4]
echo "gain_code4_db = $&gain_code4_db"
let gain_code5_db = gain[5]
echo "gain_code5_db = $&gain_code5_db"
let gain_code6_db = gain[6]
echo "gain_code6_db = $&gain_code6_db"
echo "step_min_db = $&step_min_db"
echo "step_max_db = $&step_max_db"
echo "range_db = $&range_db"
echo "flat_db = $&flat_db"

* input capacitance per side, code 6
ac lin 1 1g 1g
let yin = (v(sp6) - v(in_p6)) / 260 / v(in_p6)
let cin_ff = imag(yin) / (2 * pi * 1e9) * 1e15
echo "cin_ff = $&cin_ff"

* swing ceiling with a 2 Vppd input
tran 5p 8n 4n
let vout = v(out_ps) - v(out_ns)
let swing_mvppd = (vecmax(vout) - vecmin(vout)) * 1e3
echo "swing_mvppd = $&swing_mvppd"
.endc
.end
