* model parameters: large-signal DC transfer of the VGA at gain 0

.include common.spice
.include vga_inputs.spice

* supply and bias
* The input is a slow ramp, as in stage_dc.sp.
.param settle=2u ramp=48u
vsupply vdd 0 {vdd}
vdiff diff 0 pwl(0 -0.6 {settle} -0.6 {settle + ramp} 0.6)
xsource_a ibias_a bias_source
xbias_a ibias_a ib_a1 ib_a2 ib_a3 ib_a4 ib_a5 ib_a6 ib_a7 ib_a8 vcm vdd 0 bias

* VGA at gain 0 driven around ctle2's output common mode at code 0, loaded
* by four slicers
vcm_c cm_c 0 {ctle2_cm}
ect_p c_in_p cm_c diff 0 0.5
ect_n c_in_n cm_c diff 0 -0.5
xc3 c_in_p c_in_n c3p c3n 0 0 0 ib_a3 vdd 0 vga
xsd0 c3p c3n vcm vcm 0 0 0 0 0 0 0 qd0 qd0b vdd 0 slicer
xsd1 c3p c3n vcm vcm 0 0 0 0 0 0 0 qd1 qd1b vdd 0 slicer
xse1 c3p c3n vcm vcm 0 0 0 0 0 0 0 qe1 qe1b vdd 0 slicer
xse0 c3p c3n vcm vcm 0 0 0 0 0 0 0 qe0 qe0b vdd 0 slicer
cw_c3p c3p 0 25f
cw_c3n c3n 0 25f

.csparam settle = {settle}
.options klu bypass=1
.tran 1u {settle + ramp} 0 1u

.control
set num_threads=1
run
linearize v(diff) v(c3p) v(c3n)
let input = v(diff)
let out3 = v(c3p) - v(c3n)
let points = 49
let first = floor(settle / 1e-6 + 0.5)
let last = first + points - 1
let part0 = input[first, last]
let part3 = out3[first, last]
echo mp stage_dc_vga_in_v $&part0
echo mp stage_dc_vga 0 $&part3
.endc

.end
