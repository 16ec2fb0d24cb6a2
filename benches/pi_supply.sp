pi_supply: clock path push for a 50 mV supply step

* Bench supply and clocks. The clock sources keep the nominal supply while
* the lane's rail steps down by 50 mV at 9.5 ns.
vbench bench 0 {vdd}
vrail vdd 0 pwl(0 {vdd} 9.5n {vdd} 9.6n {vdd-0.05})

vsource_i source_i 0 pulse(0 {vdd} 1n 50p 50p 450p 1n)
vsource_q source_q 0 pulse(0 {vdd} 1.25n 50p 50p 450p 1n)
vsource_ib source_ib 0 pulse({vdd} 0 1n 50p 50p 450p 1n)
vsource_qb source_qb 0 pulse({vdd} 0 1.25n 50p 50p 450p 1n)
rsource_i source_i ck_i 50
rsource_q source_q ck_q 50
rsource_ib source_ib ck_ib 50
rsource_qb source_qb ck_qb 50

* bias currents from the bench
ibias_data bench ibias_pi_d 50u
ibias_monitor bench ibias_pi_m 50u
ibias_buffer_data bench ibias_cb_d 50u
ibias_buffer_monitor bench ibias_cb_m 50u

* Data interpolator at code 0 (weight 0, I and Q), monitor at code 16
* (weight 16, I and Q). Static control lines come from the bench.
vhigh high 0 {vdd}
vlow low 0 0
xclkin ck_i ck_q ck_ib ck_qb ph_i ph_q ph_ib ph_qb vdd 0 clkin
xpi_data ph_i ph_q ph_ib ph_qb
+ low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ high high low low ibias_pi_d ck_d ckb_d vdd 0 pi
xpi_monitor ph_i ph_q ph_ib ph_qb
+ high high high high high high high high high high high high high high high high
+ low low low low low low low low low low low low low low low low
+ high high low low ibias_pi_m ck_m ckb_m vdd 0 pi
xbuffer_data ck_d ckb_d ibias_cb_d clk_d clk_d_b vdd 0 clkbuf
xbuffer_monitor ck_m ckb_m ibias_cb_m clk_m clk_m_b vdd 0 clkbuf

* Clock pin loads of the data path: slicer 0, demux 0 and divider on
* clk_d, slicer 1, error slicer 1 and their demuxes on clk_d_b.
cslicer_d0 clk_d 0 30f        $ est. slicer clock pin, 18 um of clocked gates
cdemux_d0 clk_d 0 10f         $ est. demux clock pin
cdivider clk_d 0 10f          $ est. divider clock pin
cslicer_d1 clk_d_b 0 30f      $ est. slicer clock pin, 18 um of clocked gates
cslicer_e1 clk_d_b 0 30f      $ est. slicer clock pin, 18 um of clocked gates
cdemux_d1 clk_d_b 0 10f       $ est. demux clock pin
cdemux_e1 clk_d_b 0 10f       $ est. demux clock pin

* monitor path: one slicer and one demux
cslicer_m clk_m 0 30f         $ est. slicer clock pin, 18 um of clocked gates
cdemux_m clk_m 0 10f          $ est. demux clock pin

.option klu
.tran 10p 16.8n

.control
set num_threads=1
run

let half_before = v(bench)[0]/2
let half_after = half_before - 0.025
let failed = 0

* Input edge k (rising) is at k ns plus half the 50 ps edge, and the first
* clk rising edge after power-up belongs to the input edge at 1 ns.
let before_d = 0
let after_d = 0
let before_m = 0
let after_m = 0
let spacing_d = 0
foreach k 5 6 7
  let t_d = -1
  let t_m = -1
  let t_b = -1
  meas tran t_d when v(clk_d)=$&half_before rise=$k
  meas tran t_m when v(clk_m)=$&half_before rise=$k
  meas tran t_b when v(clk_d_b)=$&half_before rise=$k
  if t_d < 0 | t_m < 0 | t_b < 0
    let failed = 1
  end
  let before_d = before_d + (t_d - ($k*1e-9 + 25e-12))/3
  let before_m = before_m + (t_m - ($k*1e-9 + 25e-12))/3
  let spacing_d = spacing_d + (t_b - t_d)/3
end
foreach k 13 14 15
  let t_d = -1
  let t_m = -1
  meas tran t_d when v(clk_d)=$&half_after rise=$k
  meas tran t_m when v(clk_m)=$&half_after rise=$k
  if t_d < 0 | t_m < 0
    let failed = 1
  end
  let after_d = after_d + (t_d - ($k*1e-9 + 25e-12))/3
  let after_m = after_m + (t_m - ($k*1e-9 + 25e-12))/3
end

let shift_d = abs(after_d - before_d)*1e12
let shift_m = abs(after_m - before_m)*1e12
let shift = shift_d
if shift_m > shift_d
  let shift = shift_m
end
let delay = before_d*1e12
let delay_after = after_d*1e12
let delay_monitor = before_m*1e12
let duty_error = (spacing_d - 500e-12)*1e12
meas tran rail_current avg i(vrail) from=6n to=9n
let supply_current = -rail_current*1e3

if failed > 0
  echo "pi_supply: a clock edge was not found"
  quit 1
end
echo "edge_shift_ps = $&shift"
echo "edge_shift_data_ps = $&shift_d"
echo "edge_shift_monitor_ps = $&shift_m"
echo "insertion_delay_ps = $&delay"
echo "insertion_delay_after_ps = $&delay_after"
echo "monitor_delay_ps = $&delay_monitor"
echo "duty_error_ps = $&duty_error"
echo "supply_current_ma = $&supply_current"
.endc
.end
