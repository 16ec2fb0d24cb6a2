Bias currents and common mode

xdut ibias_in ld_ctle1 ld_ctle2 ld_vga ld_dac ld_pi_d ld_pi_m ld_cb_d ld_cb_m vcm vdd 0 bias
vdd vdd 0 {vdd}
iin 0 ibias_in 50u
iprobe 0 vcm dc 0 ac 1

* consumer diodes, two sizes to spread the output voltage
vs_ctle1 ld_ctle1 d_ctle1 0
vs_ctle2 ld_ctle2 d_ctle2 0
vs_vga ld_vga d_vga 0
vs_dac ld_dac d_dac 0
vs_pi_d ld_pi_d d_pi_d 0
vs_pi_m ld_pi_m d_pi_m 0
vs_cb_d ld_cb_d d_cb_d 0
vs_cb_m ld_cb_m d_cb_m 0
xl_ctle1 d_ctle1 d_ctle1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_ctle2 d_ctle2 d_ctle2 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xl_vga d_vga d_vga 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_dac d_dac d_dac 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xl_pi_d d_pi_d d_pi_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_pi_m d_pi_m d_pi_m 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xl_cb_d d_cb_d d_cb_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_cb_m d_cb_m d_cb_m 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

.control
set num_threads=1
op
let out = vector(8)
let out[0] = i(vs_ctle1)
let out[1] = i(vs_ctle2)
let out[2] = i(vs_vga)
let out[3] = i(vs_dac)
let out[4] = i(vs_pi_d)
let out[5] = i(vs_pi_m)
let out[6] = i(vs_cb_d)
let out[7] = i(vs_cb_m)
let supply = -i(vdd)
let cm = v(vcm)
let vnom = v(vdd)

if mean(out) < 1e-6 or mean(out) > 1e-3 or cm < 0.1
  echo "bias_dc: operating point not found"
  quit 1
end

let ua = out * 1e6
let ib_ctle1_ua = ua[0]
let ib_ctle2_ua = ua[1]
let ib_vga_ua = ua[2]
let ib_dac_ua = ua[3]
let ib_pi_d_ua = ua[4]
let ib_pi_m_ua = ua[5]
let ib_cb_d_ua = ua[6]
let ib_cb_m_ua = ua[7]
let ib_min_ua = vecmin(ua)
let ib_max_ua = vecmax(ua)
let overhead_ua = (supply - (out[0] + out[1] + out[2] + out[3] + out[4] + out[5] + out[6] + out[7])) * 1e6
let vcm_v = cm
let vcm_ratio = cm / vnom
echo "ib_ctle1_ua = $&ib_ctle1_ua"
echo "ib_ctle2_ua = $&ib_ctle2_ua"
echo "ib_vga_ua = $&ib_vga_ua"
echo "ib_dac_ua = $&ib_dac_ua"
echo "ib_pi_d_ua = $&ib_pi_d_ua"
echo "ib_pi_m_ua = $&ib_pi_m_ua"
echo "ib_cb_d_ua = $&ib_cb_d_ua"
echo "ib_cb_m_ua = $&ib_cb_m_ua"
echo "ib_min_ua = $&ib_min_ua"
echo "ib_max_ua = $&ib_max_ua"
echo "overhead_ua = $&overhead_ua"
echo "vcm_v = $&vcm_v"
echo "vcm_ratio = $&vcm_ratio"

* vcm source impedance
ac lin 1 10meg 10meg
let vcm_z_10meg_ohm = abs(v(vcm))
echo "vcm_z_10meg_ohm = $&vcm_z_10meg_ohm"
ac lin 1 1g 1g
let vcm_z_1g_ohm = abs(v(vcm))
echo "vcm_z_1g_ohm = $&vcm_z_1g_ohm"

* 50 mV supply step
alter vdd dc = op1.vnom + 0.05
op
let step = vector(8)
let step[0] = i(vs_ctle1)
let step[1] = i(vs_ctle2)
let step[2] = i(vs_vga)
let step[3] = i(vs_dac)
let step[4] = i(vs_pi_d)
let step[5] = i(vs_pi_m)
let step[6] = i(vs_cb_d)
let step[7] = i(vs_cb_m)

let ib_step_pct = vecmax(abs(step - op1.out) / op1.out) * 100
echo "ib_step_pct = $&ib_step_pct"
.endc
.end
