* Phase interpolator, 128 codes per clock period

* Two identical mixers run side by side. The true mixer takes the selected
* phases and the complement mixer their opposites, so the sampling edges of
* ck and ckb both come from falling, nfet-starved ramps and the duty cycle
* does not depend on how well the pfet and nfet ramp currents match.
* Both outputs leave inverted: ck falls at the sampling edge, and the single
* stage of the clock buffer turns it back into a rising edge.
.subckt pi ph_i ph_q ph_ib ph_qb w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 en_i en_q en_ib en_qb ibias ck ckb vdd vss

xbias ibias vss pi_bias

* phase select and edge shaping
xshape_i ph_i ph_ib en_i en_ib slow_i ibias vdd vss pi_shape
xshape_q ph_q ph_qb en_q en_qb slow_q ibias vdd vss pi_shape
xshape_ib ph_ib ph_i en_i en_ib slow_ib ibias vdd vss pi_shape
xshape_qb ph_qb ph_q en_q en_qb slow_qb ibias vdd vss pi_shape

* weight complements
xweight0 w0 wb0 vdd vss pi_weight_inverter
xweight1 w1 wb1 vdd vss pi_weight_inverter
xweight2 w2 wb2 vdd vss pi_weight_inverter
xweight3 w3 wb3 vdd vss pi_weight_inverter
xweight4 w4 wb4 vdd vss pi_weight_inverter
xweight5 w5 wb5 vdd vss pi_weight_inverter
xweight6 w6 wb6 vdd vss pi_weight_inverter
xweight7 w7 wb7 vdd vss pi_weight_inverter
xweight8 w8 wb8 vdd vss pi_weight_inverter
xweight9 w9 wb9 vdd vss pi_weight_inverter
xweight10 w10 wb10 vdd vss pi_weight_inverter
xweight11 w11 wb11 vdd vss pi_weight_inverter
xweight12 w12 wb12 vdd vss pi_weight_inverter
xweight13 w13 wb13 vdd vss pi_weight_inverter
xweight14 w14 wb14 vdd vss pi_weight_inverter
xweight15 w15 wb15 vdd vss pi_weight_inverter
xweight16 w16 wb16 vdd vss pi_weight_inverter
xweight17 w17 wb17 vdd vss pi_weight_inverter
xweight18 w18 wb18 vdd vss pi_weight_inverter
xweight19 w19 wb19 vdd vss pi_weight_inverter
xweight20 w20 wb20 vdd vss pi_weight_inverter
xweight21 w21 wb21 vdd vss pi_weight_inverter
xweight22 w22 wb22 vdd vss pi_weight_inverter
xweight23 w23 wb23 vdd vss pi_weight_inverter
xweight24 w24 wb24 vdd vss pi_weight_inverter
xweight25 w25 wb25 vdd vss pi_weight_inverter
xweight26 w26 wb26 vdd vss pi_weight_inverter
xweight27 w27 wb27 vdd vss pi_weight_inverter
xweight28 w28 wb28 vdd vss pi_weight_inverter
xweight29 w29 wb29 vdd vss pi_weight_inverter
xweight30 w30 wb30 vdd vss pi_weight_inverter
xweight31 w31 wb31 vdd vss pi_weight_inverter

* mixers
xmix_true slow_i slow_q mix_true w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7 wb8 wb9 wb10 wb11 wb12 wb13 wb14 wb15 wb16 wb17 wb18 wb19 wb20 wb21 wb22 wb23 wb24 wb25 wb26 wb27 wb28 wb29 wb30 wb31 vdd vss pi_mixer
xmix_comp slow_ib slow_qb mix_comp w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7 wb8 wb9 wb10 wb11 wb12 wb13 wb14 wb15 wb16 wb17 wb18 wb19 wb20 wb21 wb22 wb23 wb24 wb25 wb26 wb27 wb28 wb29 wb30 wb31 vdd vss pi_mixer

* output drivers
xout_true mix_true ck vdd vss pi_output
xout_comp mix_comp ckb vdd vss pi_output

.ends pi

.subckt pi_bias nbias vss
xdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ 50 uA at Vov 0.2 V
.ends pi_bias

* AOI22: slow is the inverse of (ph and en) or (ph_opposite and en_opposite).
* With both enables high it only holds slow low, and with neither it holds
* slow high, so a skewed quadrant swap at zero weight never reaches the mix
* node or loads the phase lines against each other.
* Only the falling ramp, which makes the sampling edge, is starved, with its
* current from the bias mirror alone. The rising ramp is plain so that it
* settles at the rail before the next falling ramp starts, because a ramp
* that starts from a supply-dependent level adds its own push.
.subckt pi_shape ph ph_opposite en en_opposite slow nbias vdd vss
xpa middle ph vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58                 $ rising ramp of about 250 ps on 150 fF
xpa_en middle en vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58            $ static gate, wide to keep the stack drop low
xpb slow ph_opposite middle vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58       $ same as its partner
xpb_en slow en_opposite middle vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ same as its partner
xna_en slow en stack_a vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58            $ static gate, 0.15 V drop at 1.1 mA
xna stack_a ph bottom vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58              $ 0.2 V drop at 1.1 mA
xnb_en slow en_opposite stack_b vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ same as its partner
xnb stack_b ph_opposite bottom vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58     $ same as its partner
xsource bottom nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=22 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ 1.1 mA, 22 times the bias diode, 250 ps ramp on 150 fF
cwire slow vss 20f      $ est. wire
.ends pi_shape

.subckt pi_weight_inverter w wb vdd vss
xp wb w vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ static line, smallest balanced size
xn wb w vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ static line, smallest size
.ends pi_weight_inverter

* The enable devices sit next to the mix node, so a disabled side switching
* its input only moves an inner node.
.subckt pi_unit slow_i slow_q w wb mix vdd vss
xpi top_i slow_i vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94     $ four times the nfet for a short mixer delay at ss
xpi_en mix w top_i vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94      $ same as its stack partner
xni_en mix wb bottom_i vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ smallest, sets the unit current
xni bottom_i slow_i vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ smallest, sets the unit current
xpq top_q slow_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94     $ same as the I side
xpq_en mix wb top_q vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94     $ same as the I side
xnq_en mix w bottom_q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ same as the I side
xnq bottom_q slow_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ same as the I side
.ends pi_unit

.subckt pi_mixer slow_i slow_q mix w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7 wb8 wb9 wb10 wb11 wb12 wb13 wb14 wb15 wb16 wb17 wb18 wb19 wb20 wb21 wb22 wb23 wb24 wb25 wb26 wb27 wb28 wb29 wb30 wb31 vdd vss
xunit0 slow_i slow_q w0 wb0 mix vdd vss pi_unit
xunit1 slow_i slow_q w1 wb1 mix vdd vss pi_unit
xunit2 slow_i slow_q w2 wb2 mix vdd vss pi_unit
xunit3 slow_i slow_q w3 wb3 mix vdd vss pi_unit
xunit4 slow_i slow_q w4 wb4 mix vdd vss pi_unit
xunit5 slow_i slow_q w5 wb5 mix vdd vss pi_unit
xunit6 slow_i slow_q w6 wb6 mix vdd vss pi_unit
xunit7 slow_i slow_q w7 wb7 mix vdd vss pi_unit
xunit8 slow_i slow_q w8 wb8 mix vdd vss pi_unit
xunit9 slow_i slow_q w9 wb9 mix vdd vss pi_unit
xunit10 slow_i slow_q w10 wb10 mix vdd vss pi_unit
xunit11 slow_i slow_q w11 wb11 mix vdd vss pi_unit
xunit12 slow_i slow_q w12 wb12 mix vdd vss pi_unit
xunit13 slow_i slow_q w13 wb13 mix vdd vss pi_unit
xunit14 slow_i slow_q w14 wb14 mix vdd vss pi_unit
xunit15 slow_i slow_q w15 wb15 mix vdd vss pi_unit
xunit16 slow_i slow_q w16 wb16 mix vdd vss pi_unit
xunit17 slow_i slow_q w17 wb17 mix vdd vss pi_unit
xunit18 slow_i slow_q w18 wb18 mix vdd vss pi_unit
xunit19 slow_i slow_q w19 wb19 mix vdd vss pi_unit
xunit20 slow_i slow_q w20 wb20 mix vdd vss pi_unit
xunit21 slow_i slow_q w21 wb21 mix vdd vss pi_unit
xunit22 slow_i slow_q w22 wb22 mix vdd vss pi_unit
xunit23 slow_i slow_q w23 wb23 mix vdd vss pi_unit
xunit24 slow_i slow_q w24 wb24 mix vdd vss pi_unit
xunit25 slow_i slow_q w25 wb25 mix vdd vss pi_unit
xunit26 slow_i slow_q w26 wb26 mix vdd vss pi_unit
xunit27 slow_i slow_q w27 wb27 mix vdd vss pi_unit
xunit28 slow_i slow_q w28 wb28 mix vdd vss pi_unit
xunit29 slow_i slow_q w29 wb29 mix vdd vss pi_unit
xunit30 slow_i slow_q w30 wb30 mix vdd vss pi_unit
xunit31 slow_i slow_q w31 wb31 mix vdd vss pi_unit
cwire mix vss 15f      $ est. wire
.ends pi_mixer

.subckt pi_output mix ck vdd vss
xp ck mix vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58      $ fan-out 4 into the clock buffer
xn ck mix vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58      $ half the pfet
cwire ck vss 20f      $ est. wire
.ends pi_output
