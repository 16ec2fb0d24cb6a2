* model parameters: data PI code to phase, half-rate spacing and supply push

.include common.spice
.include pi_sweep.spice
.include clock_core.spice
.include clock_estimates.spice

* bench supply
* The sweep's control block steps the rail down by 50 mV after the sweep, with
* the clocks on the bench's own supply.
vrail vdd 0 pwl(0 {vdd})
vrail_bias vdd_bias 0 pwl(0 {vdd})

* ck_d's share of ck_d_b's estimate, released before the supply step
smirror ck_d ck_d_mirror mirror_keep 0 bench_switch
vmirror_keep mirror_keep 0 pwl(0 1)
.model bench_switch sw(vt=0.5 vh=0 ron=0.01 roff=1e12)

* warm-up clamp on the data PI's bias, released by the sweep's vclamp_keep
* The 1 nF store holds the operating point's voltage.
rclamp ib_pi_d clamp_mid 500
sclamp clamp_mid clamp_store clamp_keep 0 bench_switch
cclamp clamp_store 0 1n

.save v(ck_d) v(ck_d_b) v(vdd) v(ck_i) v(ph_i) i(vmeter_i) i(vrail)
.csparam supply = {vdd}
.csparam monitor_f = {monitor_f}
.tran 15p {sweep_stop} 0 15p

* The sweep's control block in pi_sweep.spice runs first.
.control
set wr_singlescale
set wr_vecnames
wrdata clock_path_wave.txt v(ck_d) v(ck_d_b) v(vdd) v(ck_i)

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
