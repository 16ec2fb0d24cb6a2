pi_supply: clock path push for a 50 mV supply step, on the lane's clock loads, at PI codes round the circle

* One run steps the data PI through the codes of benches/pi_supply_lines.spice, a slot each, with
* the monitor PI 32 codes after it as the step search holds it. In every slot the die rail falls by
* 50 mV and rises again, while the clock sources and the bias current keep the bench's own levels.

.include $ROOT/benches/parts/clocks.spice
.include $ROOT/benches/pi_supply_lines.spice

* bench clocks and bias current
* The smooth sources carry no breakpoints, so their edges cut no time steps.
xclocks ck_i ck_q ck_ib ck_qb smooth_clock_source
xsource ibias_in bias_source

* slicer inputs and the other static lines
* The VGA's output common mode is 0.728 of the supply within 2 mV at tt, ss and ff (fe_op of the
* model bench). The inputs are 200 mV apart, about the eye that the lane's slicers see.
vslicer_p sp 0 {0.728*vdd + 0.1}
vslicer_n sn 0 {0.728*vdd - 0.1}
vlow low 0 0

* clock path, wired as in rx_lane
xclkin ck_i ck_q ck_ib ck_qb ph_i ph_q ph_ib ph_qb vdd 0 clkin
xpid ph_i ph_q ph_ib ph_qb wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
+ wd16 wd17 wd18 wd19 wd20 wd21 wd22 wd23 wd24 wd25 wd26 wd27 wd28 wd29 wd30 wd31
+ qd_i qd_q qd_ib qd_qb ib_pi_d pid pidb vdd 0 pi
xpim ph_i ph_q ph_ib ph_qb wm0 wm1 wm2 wm3 wm4 wm5 wm6 wm7 wm8 wm9 wm10 wm11 wm12 wm13 wm14 wm15
+ wm16 wm17 wm18 wm19 wm20 wm21 wm22 wm23 wm24 wm25 wm26 wm27 wm28 wm29 wm30 wm31
+ qm_i qm_q qm_ib qm_qb ib_pi_m pim pimb vdd 0 pi
xcbd pid pidb ib_cb_d ck_d ck_d_b vdd 0 clkbuf
xcbm pim pimb ib_cb_m ck_m ck_m_b vdd 0 clkbuf
xdiv ck_d ck250 ck62 vdd 0 divider

* clock loads, wired as in rx_lane
xdac low low low low low low low low low low low low low low ib_dac tap tan tbp tbn vdd 0 thr_dac
xsd0 sp sn vcm vcm ck_d low low low low low low qd0 qd0b vdd 0 slicer
xsd1 sp sn vcm vcm ck_d_b low low low low low low qd1 qd1b vdd 0 slicer
xse1 sp sn tap tan ck_d_b low low low low low low qe1 qe1b vdd 0 slicer
xse0 sp sn tbp tbn ck_m low low low low low low qe0 qe0b vdd 0 slicer
xdmd0 qd0 ck_d ck250 data0 data2 data4 data6 vdd 0 demux
xdmd1 qd1 ck_d_b ck250 data1 data3 data5 data7 vdd 0 demux
xdme0 qe0 ck_d ck250 err0 err2 err4 err6 vdd 0 demux
xdme1 qe1 ck_d_b ck250 err1 err3 err5 err7 vdd 0 demux
cw_ck_d ck_d 0 20f        $ est. wire: 100 um, as in rx_lane
cw_ck_d_b ck_d_b 0 20f    $ est. wire: 100 um, as in rx_lane
cw_ck_m ck_m 0 10f        $ est. wire: 50 um, as in rx_lane
cw_ck250 ck250 0 20f      $ est. wire: to four demuxes and the logic, as in rx_lane

* bias and supply
xbias ibias_in ib_ctle1 ib_ctle2 ib_vga ib_dac ib_pi_d ib_pi_m ib_cb_d ib_cb_m vcm vdd 0 bias
xdecap vdd 0 decap

.csparam supply = {vdd}
.save v(vdd) v(code) v(ck_d) v(ck_d_b) v(ck_m) i(vrail)
.option klu
.tran 10p {slot_stop}

.control
set num_threads=1
run

* Each window's phase is its clock rise's time less the input rise that opens the window, at half
* the rail of that moment. Shifts are wrapped into half a period, so a
* phase close to a whole period still reads its small push. A rise found just after the start of
* its search is interpolated from a point before that start, which read 2 ps off on the bench's
* own check, so each rise is found again from half a period before it.
let offsets = vector(3)
let offsets[0] = window_a
let offsets[1] = window_b
let offsets[2] = window_c
let halves = vector(3)
let halves[0] = supply/2
let halves[1] = (supply - step_v)/2
let halves[2] = supply/2
let phases = vector(3)
let shifts = vector(6)
let worst = 0
let worst_code = -1
let worst_data = 0
let worst_monitor = 0
let worst_down = 0
let worst_up = 0
let code0_phase = 0
let failed = 0
let slot = 0
while slot lt slots
  let base = slot_first + slot*slot_length
  let code_at = base + window_a
  * A measure named like a node hides the node, so the code's measure has its own name.
  let code_now = -1
  meas tran code_now find v(code) at=$&code_at
  let n = 0
  foreach node ck_d ck_d_b ck_m
    let w = 0
    while w lt 3
      let half = halves[w]
      let t_in = base + offsets[w]
      let t = -1
      * The search opens 20 ps early, so that a rise at the window's very start that it passes
      * over brings the next one before the end of the last slot. A rise within a print step or
      * two of the search's start reads as before it, or is passed over for the next.
      let t_open = t_in - 20e-12
      meas tran t when v($node)=$&half rise=1 from=$&t_open
      if (t lt t_open - 20e-12) | (t ge t_open + 1.02e-9)
        let failed = failed + 1
      end
      let t_from = t - 0.5e-9
      meas tran t when v($node)=$&half rise=1 from=$&t_from
      let phases[w] = t - t_in
      let w = w + 1
    end
    let down = phases[1] - phases[0]
    let up = phases[2] - phases[1]
    let shifts[n] = abs(down - 1e-9*floor(down/1e-9 + 0.5))*1e12
    let shifts[n + 3] = abs(up - 1e-9*floor(up/1e-9 + 0.5))*1e12
    if (slot eq 0) & (n eq 0)
      let code0_phase = phases[0]*1e12
    end
    let n = n + 1
  end

  * shifts: down then up, each for ck_d, ck_d_b and ck_m
  let s0 = shifts[0]
  let s1 = shifts[1]
  let s2 = shifts[2]
  let s3 = shifts[3]
  let s4 = shifts[4]
  let s5 = shifts[5]
  echo "code $&code_now down_ps $&s0 $&s1 $&s2 up_ps $&s3 $&s4 $&s5"
  let data = vecmax(shifts[0,1])
  if vecmax(shifts[3,4]) gt data
    let data = vecmax(shifts[3,4])
  end
  let monitor = s2
  if s5 gt monitor
    let monitor = s5
  end
  if vecmax(shifts) gt worst
    let worst = vecmax(shifts)
    let worst_code = code_now
  end
  if data gt worst_data
    let worst_data = data
  end
  if monitor gt worst_monitor
    let worst_monitor = monitor
  end
  if vecmax(shifts[0,2]) gt worst_down
    let worst_down = vecmax(shifts[0,2])
  end
  if vecmax(shifts[3,5]) gt worst_up
    let worst_up = vecmax(shifts[3,5])
  end
  let slot = slot + 1
end

let rail_current = 0
meas tran rail_current avg i(vrail) from=$&slot_first to=$&slot_stop
let supply_current = -rail_current*1e3

if (failed gt 0) | (worst_code lt 0)
  echo "pi_supply: $&failed clock rises were missing from their windows"
  quit 1
end
echo "edge_shift_ps = $&worst"
echo "edge_shift_code = $&worst_code"
echo "edge_shift_data_ps = $&worst_data"
echo "edge_shift_monitor_ps = $&worst_monitor"
echo "edge_shift_down_ps = $&worst_down"
echo "edge_shift_up_ps = $&worst_up"
echo "code0_phase_ps = $&code0_phase"
echo "supply_current_ma = $&supply_current"
.endc
.end
