pi_step: data interpolator and divider stepping through every code and back, control lines skewed

* The step time is 2 ns plus 5 LSB, so the steps slide across the clock cycle and over the run
* they land at every point of the ramps, in both directions.
.param first=10n word=2.0390625n

.include $ROOT/benches/parts/clocks.spice
.include $ROOT/benches/pi_step_lines.spice

* control line driver
.subckt pi_step_driver in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ output stage of a size-1 logic cell
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88      $ output stage of a size-1 logic cell
.ends pi_step_driver

* supply, clocks and bias
vrail vdd 0 {vdd}
xclock ck_i ck_q ck_ib ck_qb clock_source delay=1n
xbias_pi ibias_pi bias_source
xbias_buffer ibias_buffer bias_source

* data clock path
xclkin ck_i ck_q ck_ib ck_qb ph_i ph_q ph_ib ph_qb vdd 0 clkin
xpi ph_i ph_q ph_ib ph_qb w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31
+ en_i en_q en_ib en_qb ibias_pi pi_ck pi_ckb vdd 0 pi
xbuffer pi_ck pi_ckb ibias_buffer ck_d ck_d_b vdd 0 clkbuf
xdivider ck_d ck250 ck62 vdd 0 divider

* The monitor interpolator is a fixed load on clkin, so it is replaced by the gate capacitance
* it puts on each phase, which halves the run time.
cmonitor_i ph_i 0 60f         $ est. monitor interpolator, 32 um of shaping gates
cmonitor_q ph_q 0 60f         $ est. monitor interpolator, 32 um of shaping gates
cmonitor_ib ph_ib 0 60f       $ est. monitor interpolator, 32 um of shaping gates
cmonitor_qb ph_qb 0 60f       $ est. monitor interpolator, 32 um of shaping gates

* clock pins on ck_d
cslicer_d0 ck_d 0 30f         $ est. slicer clock pin
cdemux_d0 ck_d 0 30f          $ est. demux clock pin
cdemux_e0 ck_d 0 30f          $ est. demux clock pin
cwire_d ck_d 0 20f            $ est. wire

* clock pins on ck_d_b
cslicer_d1 ck_d_b 0 30f       $ est. slicer clock pin
cslicer_e1 ck_d_b 0 30f       $ est. slicer clock pin
cdemux_d1 ck_d_b 0 30f        $ est. demux clock pin
cdemux_e1 ck_d_b 0 30f        $ est. demux clock pin
cwire_d_b ck_d_b 0 20f        $ est. wire

* word clocks
cdemux_ck250 ck250 0 10f      $ est. four demux launch clocks
cwire_ck250 ck250 0 50f       $ est. wire to the demuxes and the logic
clogic_ck62 ck62 0 20f        $ est. logic clock input
cwire_ck62 ck62 0 20f         $ est. wire

.save v(vdd) v(ck_i) v(ck_d) v(ck_d_b) v(ck250) v(ck62)
.option klu
.tran 20p {first + 256*word + 5n}

.control
set num_threads=1
run

let half = v(vdd)[0]/2
let first = 10e-9
let word = 2.0390625e-9
let period = 1e-9
let lsb = period/128
let samples = length(time)
let later = time[1,samples-1]
let failed = 0

* insertion delay at code 0
* The first ck_d rise answers the input edge at 1 ns, so rise k answers the edge at k ns.
let delay = 0
foreach k 5 6 7
  let t = -1
  meas tran t when v(ck_d)=$&half rise=$k > /dev/null
  if t < 0
    let failed = 1
  end
  let delay = delay + (t - ($k*1e-9 + 25e-12))/3
end
let code0_fall = -1
let code0_rise = -1
meas tran code0_fall when v(ck_d)=$&half fall=1 from=$&t > /dev/null
meas tran code0_rise when v(ck_d)=$&half rise=1 from=$&code0_fall > /dev/null
if failed > 0 | delay le 0 | delay ge period | code0_fall < 0 | code0_rise < 0
  echo "pi_step: no steady ck_d edge at code 0"
  quit 1
end
let code0_high = (code0_fall - t)*1e12
let code0_low = (code0_rise - code0_fall)*1e12

* windows
* Both ends lie a quarter period after a ck_d rise at code 0, away from every edge of both
* data clocks, one before the first step and one after the last step has settled.
let start_bench = 8.25e-9 + 25e-12
let end_bench = floor((first + 256*word)/period)*period + 2.25e-9 + 25e-12
let start_clock = start_bench + delay
let end_clock = end_bench + delay
let in_bench = (later gt start_bench) and (later lt end_bench)
let in_clock = (later gt start_clock) and (later lt end_clock)

let above = v(ck_i) gt half
let change = above[1,samples-1] - above[0,samples-2]
let bench_rises = floor(mean((change gt 0.5) and in_bench)*(samples-1) + 0.5)
if bench_rises < 500
  echo "pi_step: bench clock has $&bench_rises edges in the window"
  quit 1
end

* edges and pulses of both data clocks
foreach node ck_d ck_d_b
  let above = v($node) gt half
  let change = above[1,samples-1] - above[0,samples-2]
  let rise_count = floor(mean((change gt 0.5) and in_clock)*(samples-1) + 0.5)
  let fall_count = floor(mean((change lt -0.5) and in_clock)*(samples-1) + 0.5)
  if rise_count < 8 | fall_count < 8
    echo "pi_step: $node has too few edges"
    quit 1
  end
  let rises = vector(rise_count)
  let falls = vector(fall_count)
  let k = 0
  while k < rise_count
    let t = -1
    let n = k + 1
    meas tran t when v($node)=$&half rise=$&n from=$&start_clock to=$&end_clock > /dev/null
    if t < 0
      let failed = failed + 1
    end
    let rises[k] = t
    let k = k + 1
  end
  let k = 0
  while k < fall_count
    let t = -1
    let n = k + 1
    meas tran t when v($node)=$&half fall=$&n from=$&start_clock to=$&end_clock > /dev/null
    if t < 0
      let failed = failed + 1
    end
    let falls[k] = t
    let k = k + 1
  end
  if failed > 0
    echo "pi_step: $&failed edges of $node were counted but not measured"
    quit 1
  end

  * Rises and falls at one threshold alternate, so one pairing fits and every width is positive.
  let lead = 0
  if falls[0] < rises[0]
    let lead = 1
  end
  if fall_count < rise_count - 1 + lead
    echo "pi_step: rises and falls of $node do not alternate"
    quit 1
  end
  let highs = vector(rise_count - 1)
  let lows = vector(rise_count - 1)
  let k = 0
  while k < rise_count - 1
    let highs[k] = falls[k + lead] - rises[k]
    let lows[k] = rises[k + 1] - falls[k + lead]
    let k = k + 1
  end
  if vecmin(highs) le 0 | vecmin(lows) le 0 | abs(fall_count - rise_count) > 1
    echo "pi_step: rises and falls of $node do not alternate"
    quit 1
  end

  * A dip is how much a pulse falls short of the mean of its neighbours. It leaves out the
  * steady duty cycle, which sets the shortest pulse even at a fixed code.
  let pulses = rise_count - 1
  let dip_high = vecmax((highs[0,pulses-3] + highs[2,pulses-1])/2 - highs[1,pulses-2])
  let dip_low = vecmax((lows[0,pulses-3] + lows[2,pulses-1])/2 - lows[1,pulses-2])
  let dip_$node = dip_high*1e12
  if dip_low > dip_high
    let dip_$node = dip_low*1e12
  end

  let rises_$node = rises
  let count_$node = rise_count
  let high_$node = vecmin(highs)*1e12
  let low_$node = vecmin(lows)*1e12
  let shortest = vecmin(highs)
  let shortest_time = rises[0]
  let k = 0
  while k < pulses
    if highs[k] le shortest
      let shortest = highs[k]
      let shortest_time = rises[k]
    end
    if lows[k] le shortest
      let shortest = lows[k]
      let shortest_time = falls[k + lead]
    end
    let k = k + 1
  end
  let shortest_$node = shortest_time*1e9
  let intervals = rises[1,rise_count-1] - rises[0,rise_count-2]
  let period_error_$node = vecmax(abs(intervals - period))*1e12
end

let min_pulse = high_ck_d
if low_ck_d < min_pulse
  let min_pulse = low_ck_d
end
let min_pulse_comp = high_ck_d_b
if low_ck_d_b < min_pulse_comp
  let min_pulse_comp = low_ck_d_b
end
let count_error = count_ck_d - bench_rises
let count_error_comp = count_ck_d_b - bench_rises
let clock_rises = rises_ck_d
let clock_count = count_ck_d

* phase against the code
* An edge formed while the lines were changing may show either code, so it is held to the
* nearer of the two.
let residuals = vector(clock_count)
let k = 0
while k < clock_count
  let t = clock_rises[k]
  let best = period
  foreach back 0 1.5e-9
    let step = floor((t - $back - first)/word) + 1
    if step < 0
      let step = 0
    end
    if step > 256
      let step = 256
    end
    let code = step - 128*floor(step/128)
    if step > 128
      let code = (256 - step) - 128*floor((256 - step)/128)
    end
    let residual = t - 25e-12 - delay - code*lsb
    let residual = residual - period*floor(residual/period + 0.5)
    if abs(residual) < abs(best)
      let best = residual
    end
  end
  let residuals[k] = best
  let k = k + 1
end
let delay_spread = (vecmax(residuals) - vecmin(residuals))*1e12

* divider against ck_d
* Every ck250 period must hold exactly four ck_d rises, and every ck62 period four ck250 rises.
let window_start = clock_rises[0]
let window_end = clock_rises[clock_count - 1]
let in_divider = (later gt window_start) and (later lt window_end)
let above = v(ck250) gt half
let change = above[1,samples-1] - above[0,samples-2]
let word_count = floor(mean((change gt 0.5) and in_divider)*(samples-1) + 0.5)
if word_count < 100
  echo "pi_step: ck250 has $&word_count edges in the window"
  quit 1
end
let word_rises = vector(word_count)
let k = 0
while k < word_count
  let t = -1
  let n = k + 1
  meas tran t when v(ck250)=$&half rise=$&n from=$&window_start to=$&window_end > /dev/null
  if t < 0
    let failed = failed + 1
  end
  let word_rises[k] = t
  let k = k + 1
end

let slow_start = word_rises[0]
let slow_end = word_rises[word_count - 1]
let in_slow = (later gt slow_start) and (later lt slow_end)
let above = v(ck62) gt half
let change = above[1,samples-1] - above[0,samples-2]
let slow_count = floor(mean((change gt 0.5) and in_slow)*(samples-1) + 0.5)
if slow_count < 20
  echo "pi_step: ck62 has $&slow_count edges in the window"
  quit 1
end
let slow_rises = vector(slow_count)
let k = 0
while k < slow_count
  let t = -1
  let n = k + 1
  meas tran t when v(ck62)=$&half rise=$&n from=$&slow_start to=$&slow_end > /dev/null
  if t < 0
    let failed = failed + 1
  end
  let slow_rises[k] = t
  let k = k + 1
end
if failed > 0
  echo "pi_step: $&failed divider edges were counted but not measured"
  quit 1
end

* ck_d rises inside each ck250 period, and the lag of ck250 behind the last of them
let divider_errors = 0
let lags = vector(word_count)
let i = 0
let j = 0
while j < word_count
  let inside = 0
  while i < clock_count
    if clock_rises[i] > word_rises[j]
      break
    end
    let inside = inside + 1
    let i = i + 1
  end
  let lags[j] = word_rises[j] - clock_rises[i - 1]
  if j > 0 & inside ne 4
    let divider_errors = divider_errors + 1
  end
  let j = j + 1
end
let lag_spread = (vecmax(lags) - vecmin(lags))*1e12

let slow_errors = 0
let i = 0
let j = 0
while j < slow_count
  let inside = 0
  while i < word_count
    if word_rises[i] > slow_rises[j]
      break
    end
    let inside = inside + 1
    let i = i + 1
  end
  if j > 0 & inside ne 4
    let slow_errors = slow_errors + 1
  end
  let j = j + 1
end

let insertion = delay*1e12
echo "min_pulse_ps = $&min_pulse"
echo "min_high_ps = $&high_ck_d"
echo "min_low_ps = $&low_ck_d"
echo "min_pulse_time_ns = $&shortest_ck_d"
echo "code0_high_ps = $&code0_high"
echo "code0_low_ps = $&code0_low"
echo "pulse_dip_ps = $&dip_ck_d"
echo "min_pulse_comp_ps = $&min_pulse_comp"
echo "min_pulse_comp_time_ns = $&shortest_ck_d_b"
echo "pulse_dip_comp_ps = $&dip_ck_d_b"
echo "edge_count_error = $&count_error"
echo "edge_count_error_comp = $&count_error_comp"
echo "bench_edges = $&bench_rises"
echo "ck_d_edges = $&clock_count"
echo "ck250_edges = $&word_count"
echo "divider_errors = $&divider_errors"
echo "ck62_errors = $&slow_errors"
echo "divider_lag_spread_ps = $&lag_spread"
echo "period_error_ps = $&period_error_ck_d"
echo "insertion_delay_ps = $&insertion"
echo "insertion_delay_spread_ps = $&delay_spread"
.endc
.end
