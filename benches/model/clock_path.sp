* model parameters: data PI code to phase, half-rate spacing and supply push

.include common.spice
.include slicer_inputs.spice
.include pi_lines.spice

* bench clocks, bias and supply
* ck_i is timed at its pin, behind the source's 50 ohm, as in the lane bench.
* The rail steps down by 50 mV after the code sweep, with the clocks on the
* bench's own supply.
vrail vdd 0 pwl(0 {vdd} {push_step} {vdd} {push_step + 100p} {vdd - 0.05})
vrail_bias vdd_bias 0 pwl(0 {vdd} {push_step} {vdd} {push_step + 100p} {vdd - 0.05})
xclocks ck_i ck_q ck_ib ck_qb clock_source
xsource ibias_in bias_source
xbias ibias_in ib_ctle1 ib_ctle2 ib_vga ib_dac ib_pi_d ib_pi_m ib_cb_d ib_cb_m vcm vdd_bias 0 bias

* clock receivers with both interpolators' inputs
* The monitor PI is a fixed load on the phases, here a capacitor on each. The
* deck checks it against the charge that the data PI's same input draws on a
* rising edge. Dropping the monitor PI halves the run time.
xclkin ck_i ck_q ck_ib ck_qb ph_i ph_q ph_ib ph_qb vdd 0 clkin
vmeter_i ph_i pin_i 0
cmonitor_i ph_i 0 {monitor_f}
cmonitor_q ph_q 0 {monitor_f}
cmonitor_ib ph_ib 0 {monitor_f}
cmonitor_qb ph_qb 0 {monitor_f}

* data PI and its buffer
xpid pin_i ph_q ph_ib ph_qb
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
+ wd16 wd17 wd18 wd19 wd20 wd21 wd22 wd23 wd24 wd25 wd26 wd27 wd28 wd29 wd30 wd31
+ qd_i qd_q qd_ib qd_qb ib_pi_d pid pidb vdd 0 pi
xcbd pid pidb ib_cb_d ck_d ck_d_b vdd 0 clkbuf

* clock loads on ck_d and ck_d_b, the lane's own blocks
* Capacitors in their place (the slicers' rising-edge charge, 10 fF for each
* demux and divider pin) put ck_d 10.6 ps late at ss. The slicer inputs are
* held 20 mV apart.
vslicer_p sp 0 {slicer_cm + 0.01}
vslicer_n sn 0 {slicer_cm - 0.01}
vslicer_thr thr 0 {data_thr_cm}
xsd0 sp sn thr thr ck_d 0 0 0 0 0 0 qd0 qd0b vdd 0 slicer
xsd1 sp sn thr thr ck_d_b 0 0 0 0 0 0 qd1 qd1b vdd 0 slicer
xse1 sp sn thr thr ck_d_b 0 0 0 0 0 0 qe1 qe1b vdd 0 slicer
xdiv ck_d ck250 ck62 vdd 0 divider
xdmd0 qd0 ck_d ck250 data0 data2 data4 data6 vdd 0 demux
xdmd1 qd1 ck_d_b ck250 data1 data3 data5 data7 vdd 0 demux
xdme0 qd0 ck_d ck250 err0 err2 err4 err6 vdd 0 demux     $ the monitor slicer runs on ck_m, so qd0 stands in
xdme1 qe1 ck_d_b ck250 err1 err3 err5 err7 vdd 0 demux
cw_ck_d ck_d 0 20f
cw_ck_d_b ck_d_b 0 20f
cw_ck250 ck250 0 20f

* A 15 ps step limit with reltol 3e-3 moves codes 8, 16 and 24 by 0.3 ps or
* less from runs that hold each code for 12 ns with a 10 ps limit and the
* default tolerance. A 20 ps limit moved them by up to 1 ps.
.options klu reltol=3e-3
.param monitor_f=30f    $ est. monitor PI input, 32 um of shaping gates
.save v(ck_d) v(ck_d_b) v(vdd) v(ck_i) v(ph_i) i(vmeter_i) i(vrail)
.csparam supply = {vdd}
.csparam first = {first}
.csparam step = {step}
.csparam extra = {extra}
.csparam cycles = {cycles}
.csparam push_step = {push_step}
.csparam monitor_f = {monitor_f}
.tran 15p {stop} 0 15p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata clock_path_wave.txt v(ck_d) v(ck_d_b) v(vdd) v(ck_i)
echo mp pi_schedule $&first $&step $&extra $&cycles $&push_step
echo mp pi_push_step_v -0.05

* supply current of the clock path over the sweep
let clock_current = 1
meas tran clock_current avg i(vrail) from=$&first to=$&push_step
let clock_ma = -clock_current * 1000
echo mp clock_path_ma $&clock_ma

* charge into the data PI's I input on a rising edge, after the warm-up
let half = supply / 2
let t_from = first - 2e-9
let t_rise = -1
let charge = -1
meas tran t_rise when v(ph_i)=$&half rise=1 from=$&t_from
let t_early = t_rise - 100e-12
let t_late = t_rise + 200e-12
meas tran charge integ i(vmeter_i) from=$&t_early to=$&t_late
let input_f = charge / supply
if t_rise le 0 | charge le 0 | abs(input_f / monitor_f - 1) gt 0.15
  echo mp fail the monitor PI's estimate is not within 15 % of the data PI's input charge
end
echo mp pi_monitor_load_f i $&input_f
.endc

.end
