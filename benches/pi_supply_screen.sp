pi_supply screen: clock path push 2 ns after a 50 mV supply step, at ten PI codes round the circle

* One run steps the data PI through the codes of pi_supply_lines.spice, a slot each, with the
* monitor PI 32 codes after it as the step search holds it. In every slot the die rail falls by
* 50 mV and rises again, while the clock sources and the bias current keep the bench's own levels.
* benches/pi_supply.sh reads the settled push at the worst of these codes.

.include common.spice
.include pi_supply_lines.spice
.include pi_supply_path.spice

.csparam supply = {vdd}
.save v(vdd) v(code) v(ck_d) v(ck_d_b) v(ck_m) i(vrail)
.option klu
.tran 10p {slot_stop}

.control
set num_threads=1
run

* Each window's phase is its clock rise's time less the input rise that opens the window, at half
* the rail of that moment. Shifts are wrapped into half a period, so a phase close to a whole
* period still reads its small push. A rise found just after the start of its search is
* interpolated from a point before that start, which read 2 ps off on the bench's own check, so
* each rise is found again from half a period before it. That second search is a delay from its
* start, because meas keeps a time to seven digits, 0.1 ps past 100 ns.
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
      * $& writes six digits, so the delay starts on a whole picosecond
      let t_from = 1e-12*floor((t - 0.5e-9)*1e12)
      let delay = -1
      meas tran delay trig at=$&t_from targ v($node) val=$&half td=$&t_from rise=1
      let phases[w] = t_from + delay - t_in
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
