* model parameters: data PI code to phase, half-rate spacing and supply push

.include common.spice
.include clock_inputs.spice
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

* clock pins on ck_d and ck_d_b
* Each slicer clock pin is a capacitor holding the charge that the slicer deck
* measured on its rising edge at this corner, because three slicers would cost
* almost as much as the PI.
cslicer_d0 ck_d 0 {slicer_clock_f}
cdemux_d0 ck_d 0 10f        $ est. demux clock pin and stub
cdemux_e0 ck_d 0 10f        $ est. demux clock pin and stub
cdivider ck_d 0 10f         $ est. divider clock pin and stub
cw_ck_d ck_d 0 20f
cslicer_d1 ck_d_b 0 {slicer_clock_f}
cslicer_e1 ck_d_b 0 {slicer_clock_f}
cdemux_d1 ck_d_b 0 10f      $ est. demux clock pin and stub
cdemux_e1 ck_d_b 0 10f      $ est. demux clock pin and stub
cw_ck_d_b ck_d_b 0 20f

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
