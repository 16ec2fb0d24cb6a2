pi_supply settled: clock path push 50 ns after a 50 mV supply step, at one PI code

* The data PI holds the code of pi_supply_settled_lines.spice from the operating point on, with
* the monitor PI 32 codes after it. The rail falls by 50 mV once the clocks' start from rest has
* died out and rises again 51 ns later. Each shift is read 2 ns and 50 ns after its step.

.include common.spice
.include pi_supply_settled_lines.spice
.include pi_supply_path.spice

.csparam supply = {vdd}
.save v(vdd) v(ck_d) v(ck_d_b) v(ck_m) i(vrail)
.option klu
.tran 10p {settled_stop}

.control
set num_threads=1
run

* phases at each window, found as in pi_supply_screen.sp
let offsets = vector(6)
let offsets[0] = base_a
let offsets[1] = base_b
let offsets[2] = early_down
let offsets[3] = settled_down
let offsets[4] = early_up
let offsets[5] = settled_up
let halves = vector(6)
let halves[0] = supply/2
let halves[1] = supply/2
let halves[2] = (supply - step_v)/2
let halves[3] = (supply - step_v)/2
let halves[4] = supply/2
let halves[5] = supply/2
let phases = vector(6)
let worst = 0
let worst_down = 0
let worst_up = 0
let worst_data = 0
let worst_monitor = 0
let worst_early = 0
let worst_drift = 0
let worst_closure = 0
let failed = 0
let n = 0
foreach node ck_d ck_d_b ck_m
  let w = 0
  while w lt 6
    let half = halves[w]
    let t_in = offsets[w]
    let t = -1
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

  * differences wrapped into half a period, in ps
  let drift = phases[1] - phases[0]
  let early_down = phases[2] - phases[1]
  let down = phases[3] - phases[1]
  let early_up = phases[4] - phases[3]
  let up = phases[5] - phases[3]
  let closure = phases[5] - phases[1]
  let drift = abs(drift - 1e-9*floor(drift/1e-9 + 0.5))*1e12
  let early_down = abs(early_down - 1e-9*floor(early_down/1e-9 + 0.5))*1e12
  let down = abs(down - 1e-9*floor(down/1e-9 + 0.5))*1e12
  let early_up = abs(early_up - 1e-9*floor(early_up/1e-9 + 0.5))*1e12
  let up = abs(up - 1e-9*floor(up/1e-9 + 0.5))*1e12
  let closure = abs(closure - 1e-9*floor(closure/1e-9 + 0.5))*1e12
  echo "settled code $&settled_code node $node drift_ps $&drift early_down_ps $&early_down down_ps $&down early_up_ps $&early_up up_ps $&up closure_ps $&closure"

  let shift = down
  if up gt shift
    let shift = up
  end
  let early = early_down
  if early_up gt early
    let early = early_up
  end
  if shift gt worst
    let worst = shift
  end
  if down gt worst_down
    let worst_down = down
  end
  if up gt worst_up
    let worst_up = up
  end
  if (n lt 2) & (shift gt worst_data)
    let worst_data = shift
  end
  if (n eq 2) & (shift gt worst_monitor)
    let worst_monitor = shift
  end
  if early gt worst_early
    let worst_early = early
  end
  if drift gt worst_drift
    let worst_drift = drift
  end
  if closure gt worst_closure
    let worst_closure = closure
  end
  let n = n + 1
end

if failed gt 0
  echo "pi_supply settled: $&failed clock rises were missing from their windows"
  quit 1
end
echo "settled_code = $&settled_code"
echo "settled_shift_ps = $&worst"
echo "settled_down_ps = $&worst_down"
echo "settled_up_ps = $&worst_up"
echo "settled_data_ps = $&worst_data"
echo "settled_monitor_ps = $&worst_monitor"
echo "early_shift_ps = $&worst_early"
echo "start_drift_ps = $&worst_drift"
echo "closure_ps = $&worst_closure"
.endc
.end
