pi_codes: interpolator transfer over all 128 codes

* The code steps every 2 ns plus one LSB, so each code's second cycle has
* its sampling edges at the same distance from the code change and the first
* cycle after a change is never measured. After code 127 the sweep comes back
* to code 0, so the step from 127 to 0 is timed like every other step rather
* than against code 0 at the start of the run.
.param lsb=7.8125p
.param step={2n + lsb}
.param start=3n

vbench bench 0 {vdd}
vrail vdd 0 {vdd}
vsource_i source_i 0 pulse(0 {vdd} 1n 50p 50p 450p 1n)
vsource_q source_q 0 pulse(0 {vdd} 1.25n 50p 50p 450p 1n)
vsource_ib source_ib 0 pulse({vdd} 0 1n 50p 50p 450p 1n)
vsource_qb source_qb 0 pulse({vdd} 0 1.25n 50p 50p 450p 1n)
rsource_i source_i ck_i 50
rsource_q source_q ck_q 50
rsource_ib source_ib ck_ib 50
rsource_qb source_qb ck_qb 50
ibias_data bench ibias_pi_d 50u
ibias_monitor bench ibias_pi_m 50u
ibias_buffer bench ibias_cb_d 50u

* Weight line k is high for codes k+1 .. 63-k and 65+k .. 127-k, which is a
* pulse with a period of 64 codes. The quadrant enables change at codes 32,
* 64, 96 and 128 (code 0 again) together with the one weight line of that step.
vweight0 w0 0 pulse(0 {vdd} {start+1*step-100p} 20p 20p {63*step-20p} {64*step})
vweight1 w1 0 pulse(0 {vdd} {start+2*step-100p} 20p 20p {61*step-20p} {64*step})
vweight2 w2 0 pulse(0 {vdd} {start+3*step-100p} 20p 20p {59*step-20p} {64*step})
vweight3 w3 0 pulse(0 {vdd} {start+4*step-100p} 20p 20p {57*step-20p} {64*step})
vweight4 w4 0 pulse(0 {vdd} {start+5*step-100p} 20p 20p {55*step-20p} {64*step})
vweight5 w5 0 pulse(0 {vdd} {start+6*step-100p} 20p 20p {53*step-20p} {64*step})
vweight6 w6 0 pulse(0 {vdd} {start+7*step-100p} 20p 20p {51*step-20p} {64*step})
vweight7 w7 0 pulse(0 {vdd} {start+8*step-100p} 20p 20p {49*step-20p} {64*step})
vweight8 w8 0 pulse(0 {vdd} {start+9*step-100p} 20p 20p {47*step-20p} {64*step})
vweight9 w9 0 pulse(0 {vdd} {start+10*step-100p} 20p 20p {45*step-20p} {64*step})
vweight10 w10 0 pulse(0 {vdd} {start+11*step-100p} 20p 20p {43*step-20p} {64*step})
vweight11 w11 0 pulse(0 {vdd} {start+12*step-100p} 20p 20p {41*step-20p} {64*step})
vweight12 w12 0 pulse(0 {vdd} {start+13*step-100p} 20p 20p {39*step-20p} {64*step})
vweight13 w13 0 pulse(0 {vdd} {start+14*step-100p} 20p 20p {37*step-20p} {64*step})
vweight14 w14 0 pulse(0 {vdd} {start+15*step-100p} 20p 20p {35*step-20p} {64*step})
vweight15 w15 0 pulse(0 {vdd} {start+16*step-100p} 20p 20p {33*step-20p} {64*step})
vweight16 w16 0 pulse(0 {vdd} {start+17*step-100p} 20p 20p {31*step-20p} {64*step})
vweight17 w17 0 pulse(0 {vdd} {start+18*step-100p} 20p 20p {29*step-20p} {64*step})
vweight18 w18 0 pulse(0 {vdd} {start+19*step-100p} 20p 20p {27*step-20p} {64*step})
vweight19 w19 0 pulse(0 {vdd} {start+20*step-100p} 20p 20p {25*step-20p} {64*step})
vweight20 w20 0 pulse(0 {vdd} {start+21*step-100p} 20p 20p {23*step-20p} {64*step})
vweight21 w21 0 pulse(0 {vdd} {start+22*step-100p} 20p 20p {21*step-20p} {64*step})
vweight22 w22 0 pulse(0 {vdd} {start+23*step-100p} 20p 20p {19*step-20p} {64*step})
vweight23 w23 0 pulse(0 {vdd} {start+24*step-100p} 20p 20p {17*step-20p} {64*step})
vweight24 w24 0 pulse(0 {vdd} {start+25*step-100p} 20p 20p {15*step-20p} {64*step})
vweight25 w25 0 pulse(0 {vdd} {start+26*step-100p} 20p 20p {13*step-20p} {64*step})
vweight26 w26 0 pulse(0 {vdd} {start+27*step-100p} 20p 20p {11*step-20p} {64*step})
vweight27 w27 0 pulse(0 {vdd} {start+28*step-100p} 20p 20p {9*step-20p} {64*step})
vweight28 w28 0 pulse(0 {vdd} {start+29*step-100p} 20p 20p {7*step-20p} {64*step})
vweight29 w29 0 pulse(0 {vdd} {start+30*step-100p} 20p 20p {5*step-20p} {64*step})
vweight30 w30 0 pulse(0 {vdd} {start+31*step-100p} 20p 20p {3*step-20p} {64*step})
vweight31 w31 0 pulse(0 {vdd} {start+32*step-100p} 20p 20p {1*step-20p} {64*step})
ven_i en_i 0 pwl(0 {vdd} {start+32*step-100p} {vdd} {start+32*step-80p} 0 {start+96*step-100p} 0 {start+96*step-80p} {vdd})
ven_ib en_ib 0 pwl(0 0 {start+32*step-100p} 0 {start+32*step-80p} {vdd} {start+96*step-100p} {vdd} {start+96*step-80p} 0)
ven_q en_q 0 pwl(0 {vdd} {start+64*step-100p} {vdd} {start+64*step-80p} 0 {start+128*step-100p} 0 {start+128*step-80p} {vdd})
ven_qb en_qb 0 pwl(0 0 {start+64*step-100p} 0 {start+64*step-80p} {vdd} {start+128*step-100p} {vdd} {start+128*step-80p} 0)

* clock path with the monitor interpolator as the second load on clkin
vlow low 0 0
vhigh high 0 {vdd}
xclkin ck_i ck_q ck_ib ck_qb ph_i ph_q ph_ib ph_qb vdd 0 clkin
xpi_data ph_i ph_q ph_ib ph_qb w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 en_i en_q en_ib en_qb ibias_pi_d ck_d ckb_d vdd 0 pi
xpi_monitor ph_i ph_q ph_ib ph_qb
+ low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ high high low low ibias_pi_m ck_m ckb_m vdd 0 pi
xbuffer_data ck_d ckb_d ibias_cb_d clk_d clk_d_b vdd 0 clkbuf
cmonitor_buffer_true ck_m 0 30f    $ est. monitor clock buffer input
cmonitor_buffer_comp ckb_m 0 30f   $ est. monitor clock buffer input

* data path clock pin loads
cslicer_d0 clk_d 0 30f        $ est. slicer clock pin, 18 um of clocked gates
cdemux_d0 clk_d 0 10f         $ est. demux clock pin
cdivider clk_d 0 10f          $ est. divider clock pin
cslicer_d1 clk_d_b 0 30f      $ est. slicer clock pin, 18 um of clocked gates
cslicer_e1 clk_d_b 0 30f      $ est. slicer clock pin, 18 um of clocked gates
cdemux_d1 clk_d_b 0 10f       $ est. demux clock pin
cdemux_e1 clk_d_b 0 10f       $ est. demux clock pin

.option klu
* The run ends where the last code's window for the ckb rise closes, so that rise is found
* however late the clock path is.
.tran 10p {start+129*step+2n}

.control
set num_threads=1
run

let half = v(bench)[0]/2
let lsb = 1e-9/128
let step = 2e-9 + lsb
let codes = 128
let phase = vector(codes + 1)
let duty = vector(codes + 1)
let failed = 0

* Sampling edges of code c come in its second cycle. The phase is taken
* against the input edge that precedes it, so it wraps once per period.
let c = 0
while c < codes + 1
  let t_from = 3e-9 + c*step + 1e-9 + 0.5*lsb
  let t_to = t_from + 1e-9
  let t_late = t_from + 2e-9
  let t_true = -1
  let t_comp = -1
  meas tran t_true when v(clk_d)=$&half rise=1 from=$&t_from to=$&t_to
  meas tran t_comp when v(clk_d_b)=$&half rise=1 from=$&t_true to=$&t_late
  if t_true < 0 | t_comp < 0
    let failed = failed + 1
  end
  let phase[c] = t_true - 25e-12 - 1e-9*floor((t_true - 25e-12)/1e-9)
  let duty[c] = t_comp - t_true - 0.5e-9
  let c = c + 1
end
if failed > 0
  echo "pi_codes: $&failed codes without a sampling edge"
  quit 1
end

* Unwrap, then steps in LSB. Over a full turn the steps add to 128 LSB and the drift.
let unwrapped = phase
let c = 1
while c < codes + 1
  let jump = phase[c] - phase[c-1]
  let unwrapped[c] = unwrapped[c-1] + jump - 1e-9*floor(jump/1e-9 + 0.5)
  let c = c + 1
end
let steps = vector(codes)
let c = 0
while c < codes - 1
  let steps[c] = (unwrapped[c+1] - unwrapped[c])/lsb
  let c = c + 1
end
let steps[codes-1] = (unwrapped[codes] - unwrapped[codes-1])/lsb
let dnl = steps - 1
let inl = vector(codes)
let c = 0
while c < codes
  let inl[c] = (unwrapped[c] - unwrapped[0])/lsb - c
  let c = c + 1
end
let dnl_max = vecmax(abs(dnl))
let inl_max = vecmax(inl) - vecmin(inl)
let duty_max = vecmax(abs(duty))*1e12
* Code 0 timed again after the turn: its phase less the first code 0's is
* the clock path's drift over the sweep, and the turn is 128 LSB plus that.
let turn = (unwrapped[codes] - unwrapped[0])/lsb
let drift = (unwrapped[codes] - unwrapped[0] - 1e-9)*1e12
let insertion = unwrapped[0]*1e12
let smallest_step = vecmin(steps)
echo "dnl_lsb = $&dnl_max"
echo "inl_pp_lsb = $&inl_max"
echo "duty_error_ps = $&duty_max"
echo "smallest_step_lsb = $&smallest_step"
echo "turn_lsb = $&turn"
echo "sweep_drift_ps = $&drift"
echo "code0_delay_ps = $&insertion"
let c = 0
while c < codes
  let p = phase[c]*1e12
  let s = steps[c]
  let d = duty[c]*1e12
  echo "code $&c phase_ps $&p step_lsb $&s duty_ps $&d"
  let c = c + 1
end
.endc
.end
