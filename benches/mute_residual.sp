mute_residual: data left at the VGA output with the first stage muted

* Far end with PRBS7 at 2 Gb/s, 60 ps edges, 800 mVppd into a matched load.
* It starts from zero so that the coupling capacitors hold no charge.
* The aggressor pair is terminated and quiet.
vsupply vdd 0 {vdd}
vfar_p far_src_p 0
+ pwl(0 0 0.5n -0.4 4.000n -0.4 4.060n 0.4 4.500n 0.4 4.560n -0.4 7.000n -0.4 7.060n 0.4 8.000n 0.4
+ 8.060n -0.4 10.000n -0.4 10.060n 0.4 10.500n 0.4 10.560n -0.4 11.000n -0.4 11.060n 0.4 11.500n 0.4
+ 11.560n -0.4 13.000n -0.4 13.060n 0.4 15.000n 0.4 15.060n -0.4 16.000n -0.4 16.060n 0.4 16.500n 0.4
+ 16.560n -0.4 18.000n -0.4 18.060n 0.4 18.500n 0.4 18.560n -0.4 19.000n -0.4 19.060n 0.4 20.000n 0.4
+ 20.060n -0.4 21.000n -0.4 21.060n 0.4 22.500n 0.4 22.560n -0.4 23.000n -0.4 23.060n 0.4 23.500n 0.4
+ 23.560n -0.4 24.000n -0.4 24.060n 0.4 24.500n 0.4 24.560n -0.4 25.500n -0.4 25.560n 0.4 28.000n 0.4
+ 28.060n -0.4 28.500n -0.4 28.560n 0.4 29.000n 0.4 29.060n -0.4 31.000n -0.4 31.060n 0.4 32.500n 0.4
+ 32.560n -0.4 34.000n -0.4 34.060n 0.4 34.500n 0.4 34.560n -0.4 35.500n -0.4 35.560n 0.4 36.000n 0.4
+ 36.060n -0.4 37.000n -0.4 37.060n 0.4 38.000n 0.4 38.060n -0.4 38.500n -0.4 38.560n 0.4 39.500n 0.4
+ 39.560n -0.4 40.000n -0.4 40.060n 0.4 40.500n 0.4 40.560n -0.4 41.000n -0.4 41.060n 0.4 42.000n 0.4
+ 42.060n -0.4 42.500n -0.4 42.560n 0.4 44.500n 0.4 44.560n -0.4 45.000n -0.4 45.060n 0.4 46.000n 0.4
+ 46.060n -0.4 47.500n -0.4 47.560n 0.4 48.500n 0.4 48.560n -0.4 49.000n -0.4 49.060n 0.4 49.500n 0.4
+ 49.560n -0.4 50.500n -0.4 50.560n 0.4 51.000n 0.4 51.060n -0.4 51.500n -0.4 51.560n 0.4 53.000n 0.4
+ 53.060n -0.4 53.500n -0.4 53.560n 0.4 55.000n 0.4 55.060n -0.4 56.000n -0.4 56.060n 0.4 57.000n 0.4
+ 57.060n -0.4 58.000n -0.4 58.060n 0.4 58.500n 0.4 58.560n -0.4 59.000n -0.4 59.060n 0.4 59.500n 0.4
+ 59.560n -0.4 60.000n -0.4 60.060n 0.4 60.500n 0.4 60.560n -0.4 61.000n -0.4 61.060n 0.4)
vfar_n far_src_n 0
+ pwl(0 0 0.5n 0.4 4.000n 0.4 4.060n -0.4 4.500n -0.4 4.560n 0.4 7.000n 0.4 7.060n -0.4 8.000n -0.4
+ 8.060n 0.4 10.000n 0.4 10.060n -0.4 10.500n -0.4 10.560n 0.4 11.000n 0.4 11.060n -0.4 11.500n -0.4
+ 11.560n 0.4 13.000n 0.4 13.060n -0.4 15.000n -0.4 15.060n 0.4 16.000n 0.4 16.060n -0.4 16.500n -0.4
+ 16.560n 0.4 18.000n 0.4 18.060n -0.4 18.500n -0.4 18.560n 0.4 19.000n 0.4 19.060n -0.4 20.000n -0.4
+ 20.060n 0.4 21.000n 0.4 21.060n -0.4 22.500n -0.4 22.560n 0.4 23.000n 0.4 23.060n -0.4 23.500n -0.4
+ 23.560n 0.4 24.000n 0.4 24.060n -0.4 24.500n -0.4 24.560n 0.4 25.500n 0.4 25.560n -0.4 28.000n -0.4
+ 28.060n 0.4 28.500n 0.4 28.560n -0.4 29.000n -0.4 29.060n 0.4 31.000n 0.4 31.060n -0.4 32.500n -0.4
+ 32.560n 0.4 34.000n 0.4 34.060n -0.4 34.500n -0.4 34.560n 0.4 35.500n 0.4 35.560n -0.4 36.000n -0.4
+ 36.060n 0.4 37.000n 0.4 37.060n -0.4 38.000n -0.4 38.060n 0.4 38.500n 0.4 38.560n -0.4 39.500n -0.4
+ 39.560n 0.4 40.000n 0.4 40.060n -0.4 40.500n -0.4 40.560n 0.4 41.000n 0.4 41.060n -0.4 42.000n -0.4
+ 42.060n 0.4 42.500n 0.4 42.560n -0.4 44.500n -0.4 44.560n 0.4 45.000n 0.4 45.060n -0.4 46.000n -0.4
+ 46.060n 0.4 47.500n 0.4 47.560n -0.4 48.500n -0.4 48.560n 0.4 49.000n 0.4 49.060n -0.4 49.500n -0.4
+ 49.560n 0.4 50.500n 0.4 50.560n -0.4 51.000n -0.4 51.060n 0.4 51.500n 0.4 51.560n -0.4 53.000n -0.4
+ 53.060n 0.4 53.500n 0.4 53.560n -0.4 55.000n -0.4 55.060n 0.4 56.000n 0.4 56.060n -0.4 57.000n -0.4
+ 57.060n 0.4 58.000n 0.4 58.060n -0.4 58.500n -0.4 58.560n 0.4 59.000n 0.4 59.060n -0.4 59.500n -0.4
+ 59.560n 0.4 60.000n 0.4 60.060n -0.4 60.500n -0.4 60.560n 0.4 61.000n 0.4 61.060n -0.4)
rfar_p far_src_p far_p 50
rfar_n far_src_n far_n 50
cfar_p far_p 0 200f
cfar_n far_n 0 200f

* 4 dB channel, AC coupled to the pads
.include $ROOT/benches/channel/chan_04db.spice
xchannel far_p far_n agg_p agg_n rx_p rx_n agg_rx_p agg_rx_n 0 chan_04db
ragg_p agg_p 0 50
ragg_n agg_n 0 50
ragg_rx_p agg_rx_p 0 50
ragg_rx_n agg_rx_n 0 50
ccouple_p rx_p pad_p 100n
ccouple_n rx_n pad_n 100n

* Front end: termination, both CTLE stages and the VGA at its top gain,
* with the common mode and the bias currents from the bench
vcm vcm 0 {0.69*vdd}
ibias_ctle1 vdd ib_ctle1 50u
ibias_ctle2 vdd ib_ctle2 50u
ibias_vga vdd ib_vga 50u
xterm pad_p pad_n vcm vdd 0 rx_term
xctle1 pad_p pad_n mid_p mid_n code0 code1 code2 code3 mute vcm ib_ctle1 vdd 0 ctle1
xctle2 mid_p mid_n ctle_p ctle_n code0 code1 code2 code3 ib_ctle2 vdd 0 ctle2
xvga ctle_p ctle_n out_p out_n gain0 gain1 gain2 ib_vga vdd 0 vga

* four slicer inputs, 15 fF a side each
cslicer_p out_p 0 60f      $ est. wire and slicer inputs
cslicer_n out_n 0 60f      $ est. wire and slicer inputs

.param code_level=0 mute_level={vdd}
vcode0 code0 0 {code_level}
vcode1 code1 0 {code_level}
vcode2 code2 0 {code_level}
vcode3 code3 0 {code_level}
vmute mute 0 {mute_level}
vgain0 gain0 0 0
vgain1 gain1 0 {vdd}
vgain2 gain2 0 {vdd}

.control
set num_threads=1

* Results live in the const plot, because every run opens a new plot.
setplot const
let residual = vector(2)
let pad_swing = vector(2)
let common = vector(2)
let run = 0
let supply = 0
op
let supply[0] = v(vdd)

* Muted at code 0, then at code 15. New levels go in by alterparam and
* reset, because a second tran after alter crashes ngspice once the
* channel's T lines hold history.
while run < 2
  if run = 1
    alterparam code_level = $&supply
    reset
  end
  tran 5p 50n 0 5p
  let output = v(out_p) - v(out_n)
  let output_cm = (v(out_p) + v(out_n)) / 2
  let pads = v(pad_p) - v(pad_n)
  meas tran high max output from=10n to=50n
  meas tran low min output from=10n to=50n
  meas tran level avg output_cm from=10n to=50n
  meas tran pad_high max pads from=10n to=50n
  meas tran pad_low min pads from=10n to=50n
  let residual[run] = (high - low) * 1000
  let pad_swing[run] = (pad_high - pad_low) * 1000
  let common[run] = level
  let run[0] = run + 1
end

let worst = residual[0]
if residual[1] > worst
  let worst = residual[1]
end
let code0 = residual[0]
let code15 = residual[1]
let pads0 = pad_swing[0]
let pads15 = pad_swing[1]
let common0 = common[0]
let common15 = common[1]

* A residual means something only with the data at the pads, so nothing is
* printed unless both runs see more than 200 mVppd there.
if pads0 > 200 & pads15 > 200
  echo "residual_mv = $&worst"
  echo "residual_code0_mv = $&code0"
  echo "residual_code15_mv = $&code15"
  echo "pad_swing_mv = $&pads0"
  echo "out_cm_code0_v = $&common0"
  echo "out_cm_code15_v = $&common15"
else
  echo "error: the pads carry no data in the muted runs"
end
.endc

.end
