* Tristeq slicer testbench: clock to q, hold, power and input capacitance at both input common-mode ends

.param vcm_in=1.1 vdiff=0 vsquare=0.04 vslope=0

* supplies
vdd_slicer vdd 0 {vdd}
vdd_bench vdd_bench 0 {vdd}

* clock through a real edge
* The inverter drives clk high at 0.5, 1.5, 2.5 and 3.5 ns.
vclock clock_source 0 pulse({vdd} 0 0.475n 50p 50p 450p 1n)
rclock clock_source clock_in 50
xclock_p clk clock_in vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xclock_n clk clock_in 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* inputs from the vga output impedance
* The difference flips sign every cycle, so q rises at 0.5 and 2.5 ns and falls at 1.5 and 3.5 ns.
vtoggle toggle 0 pulse(-1 1 0.2n 20p 20p 980p 2n)
bin_p source_p 0 v={vcm_in + vdiff/2 + vsquare*v(toggle)/2 + vslope*time}
bin_n source_n 0 v={vcm_in - vdiff/2 - vsquare*v(toggle)/2 + vslope*time}
rsource_p source_p in_p 200
rsource_n source_n in_n 200

* threshold pair at zero, trim at code 0
vthreshold vcm_ref 0 {0.69*vdd}
rthreshold_p vcm_ref thr_p 100
rthreshold_n vcm_ref thr_n 100

xdut in_p in_n thr_p thr_n clk 0 0 0 0 0 0 q qb vdd 0 slicer

* demux flop input as load
xload_q_p load_q q vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xload_q_n load_q q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cload_q q 0 3f $ est. wire to the demux
cload_qb qb 0 3f $ est. wire, qb unused

.tran 5p 4.2n

.control
set num_threads=1

let worst_delay = 0
let worst_power = 0
let hold_ok = 1
let delay_valid = 1
let half = 0
let rise_delay = 0
let fall_delay = 0
let power = 0
let input_cap_ff = 0

* 40 mV difference toggling at each input common-mode end
foreach common 1.1 1.45
  alterparam vcm_in = $common
  alterparam vsquare = 0.04
  alterparam vslope = 0
  reset
  run
  meas tran supply_level avg v(vdd) from=0 to=4n
  let half = supply_level/2
  let rise_delay = -1
  let fall_delay = -1
  * The operating point can leave q high, so each q edge is counted from its own clock edge.
  meas tran rise_delay trig v(clk) val=$&half rise=3 targ v(q) val=$&half td=2.4n rise=1
  meas tran fall_delay trig v(clk) val=$&half rise=4 targ v(q) val=$&half td=3.4n fall=1
  if (rise_delay le 0) or (fall_delay le 0)
    let delay_valid = 0
  end
  if rise_delay gt worst_delay
    let worst_delay = rise_delay
  end
  if fall_delay gt worst_delay
    let worst_delay = fall_delay
  end

  * q must hold through the following precharge, which starts as clk falls
  meas tran precharge_low when v(clk)=$&half fall=2
  meas tran precharge_high when v(clk)=$&half fall=3
  meas tran low_peak max v(q) from=$&precharge_low to=2.5n
  meas tran high_dip min v(q) from=$&precharge_high to=3.5n
  if (low_peak gt 0.1*supply_level) or (high_dip lt 0.9*supply_level)
    let hold_ok = 0
  end

  meas tran supply_current avg i(vdd_slicer) from=1.475n to=3.475n
  let power = -supply_current*supply_level
  if power gt worst_power
    let worst_power = power
  end
  destroy all
end

* input capacitance from a common-mode ramp over the whole range
alterparam vcm_in = 1.1
alterparam vsquare = 0
alterparam vslope = 8.75e7
reset
run
meas tran input_current avg i(bin_p) from=0.475n to=3.475n
let input_cap_ff = abs(input_current)/8.75e7*1e15
destroy all

* figures
if delay_valid
  let clock_to_q_ps = worst_delay*1e12
  echo "clock_to_q_ps = $&clock_to_q_ps"
else
  echo "q did not follow the input, no clock-to-q figure"
end
let power_uw = worst_power*1e6
echo "power_uw = $&power_uw"
echo "hold_ok = $&hold_ok"
echo "input_cap_ff = $&input_cap_ff"
.endc

.end
