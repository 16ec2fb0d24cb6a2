* Phase interpolator, 128 codes per clock period

* Two identical mixers run side by side. The true mixer takes the selected
* phases and the complement mixer their opposites, so the sampling edges of
* ck and ckb both come from falling, nfet-starved ramps and the duty cycle
* does not depend on how well the pfet and nfet ramp currents match.
* Both outputs leave inverted: ck falls at the sampling edge, and the single
* stage of the clock buffer turns it back into a rising edge.
.subckt pi ph_i ph_q ph_ib ph_qb w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 en_i en_q en_ib en_qb ibias ck ckb vdd vss

xbias ibias vss pi_bias
xrail ibias vlow vdd vss pi_enable_rail

* phase select and edge shaping
xshape_i ph_i ph_ib en_i en_ib slow_i ibias vdd vss pi_shape
xshape_q ph_q ph_qb en_q en_qb slow_q ibias vdd vss pi_shape
xshape_ib ph_ib ph_i en_i en_ib slow_ib ibias vdd vss pi_shape
xshape_qb ph_qb ph_q en_q en_qb slow_qb ibias vdd vss pi_shape

* weight lines to the unit enables
xweight0 w0 wb0 gi0 gq0 vlow vdd vss pi_weight_driver
xweight1 w1 wb1 gi1 gq1 vlow vdd vss pi_weight_driver
xweight2 w2 wb2 gi2 gq2 vlow vdd vss pi_weight_driver
xweight3 w3 wb3 gi3 gq3 vlow vdd vss pi_weight_driver
xweight4 w4 wb4 gi4 gq4 vlow vdd vss pi_weight_driver
xweight5 w5 wb5 gi5 gq5 vlow vdd vss pi_weight_driver
xweight6 w6 wb6 gi6 gq6 vlow vdd vss pi_weight_driver
xweight7 w7 wb7 gi7 gq7 vlow vdd vss pi_weight_driver
xweight8 w8 wb8 gi8 gq8 vlow vdd vss pi_weight_driver
xweight9 w9 wb9 gi9 gq9 vlow vdd vss pi_weight_driver
xweight10 w10 wb10 gi10 gq10 vlow vdd vss pi_weight_driver
xweight11 w11 wb11 gi11 gq11 vlow vdd vss pi_weight_driver
xweight12 w12 wb12 gi12 gq12 vlow vdd vss pi_weight_driver
xweight13 w13 wb13 gi13 gq13 vlow vdd vss pi_weight_driver
xweight14 w14 wb14 gi14 gq14 vlow vdd vss pi_weight_driver
xweight15 w15 wb15 gi15 gq15 vlow vdd vss pi_weight_driver
xweight16 w16 wb16 gi16 gq16 vlow vdd vss pi_weight_driver
xweight17 w17 wb17 gi17 gq17 vlow vdd vss pi_weight_driver
xweight18 w18 wb18 gi18 gq18 vlow vdd vss pi_weight_driver
xweight19 w19 wb19 gi19 gq19 vlow vdd vss pi_weight_driver
xweight20 w20 wb20 gi20 gq20 vlow vdd vss pi_weight_driver
xweight21 w21 wb21 gi21 gq21 vlow vdd vss pi_weight_driver
xweight22 w22 wb22 gi22 gq22 vlow vdd vss pi_weight_driver
xweight23 w23 wb23 gi23 gq23 vlow vdd vss pi_weight_driver
xweight24 w24 wb24 gi24 gq24 vlow vdd vss pi_weight_driver
xweight25 w25 wb25 gi25 gq25 vlow vdd vss pi_weight_driver
xweight26 w26 wb26 gi26 gq26 vlow vdd vss pi_weight_driver
xweight27 w27 wb27 gi27 gq27 vlow vdd vss pi_weight_driver
xweight28 w28 wb28 gi28 gq28 vlow vdd vss pi_weight_driver
xweight29 w29 wb29 gi29 gq29 vlow vdd vss pi_weight_driver
xweight30 w30 wb30 gi30 gq30 vlow vdd vss pi_weight_driver
xweight31 w31 wb31 gi31 gq31 vlow vdd vss pi_weight_driver

* mixers
xmix_true_a slow_i slow_q mix_true w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7 wb8 wb9 wb10 wb11 wb12 wb13 wb14 wb15 gi0 gi1 gi2 gi3 gi4 gi5 gi6 gi7 gi8 gi9 gi10 gi11 gi12 gi13 gi14 gi15 gq0 gq1 gq2 gq3 gq4 gq5 gq6 gq7 gq8 gq9 gq10 gq11 gq12 gq13 gq14 gq15 vdd vss pi_mixer_half
xmix_true_b slow_i slow_q mix_true w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 wb16 wb17 wb18 wb19 wb20 wb21 wb22 wb23 wb24 wb25 wb26 wb27 wb28 wb29 wb30 wb31 gi16 gi17 gi18 gi19 gi20 gi21 gi22 gi23 gi24 gi25 gi26 gi27 gi28 gi29 gi30 gi31 gq16 gq17 gq18 gq19 gq20 gq21 gq22 gq23 gq24 gq25 gq26 gq27 gq28 gq29 gq30 gq31 vdd vss pi_mixer_half
cwire_true mix_true vss 15f      $ est. wire
xmix_comp_a slow_ib slow_qb mix_comp w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7 wb8 wb9 wb10 wb11 wb12 wb13 wb14 wb15 gi0 gi1 gi2 gi3 gi4 gi5 gi6 gi7 gi8 gi9 gi10 gi11 gi12 gi13 gi14 gi15 gq0 gq1 gq2 gq3 gq4 gq5 gq6 gq7 gq8 gq9 gq10 gq11 gq12 gq13 gq14 gq15 vdd vss pi_mixer_half
xmix_comp_b slow_ib slow_qb mix_comp w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 wb16 wb17 wb18 wb19 wb20 wb21 wb22 wb23 wb24 wb25 wb26 wb27 wb28 wb29 wb30 wb31 gi16 gi17 gi18 gi19 gi20 gi21 gi22 gi23 gi24 gi25 gi26 gi27 gi28 gi29 gi30 gi31 gq16 gq17 gq18 gq19 gq20 gq21 gq22 gq23 gq24 gq25 gq26 gq27 gq28 gq29 gq30 gq31 vdd vss pi_mixer_half
cwire_comp mix_comp vss 15f      $ est. wire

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

* An enabled unit's pfet takes its gate to vlow, which sits a fixed depth
* below vdd, rather than to 0 V, so its resistance no longer follows the supply.
* The nfet enables keep full-swing gates (w and wb): a gate held at vlow would
* leave a disabled nfet partly on, about a tenth of an enabled one at ff and 105 C.
.subckt pi_weight_driver w wb gi gq vlow vdd vss
xp wb w vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26      $ static line, smallest balanced size
xn wb w vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42      $ static line, smallest size
xp_i gi wb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ I-side pfet enable, low when the line is low
xn_i gi wb vlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ pulls to vlow only
xp_q gq w vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26    $ Q-side pfet enable, low when the line is high
xn_q gq w vlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ pulls to vlow only
.ends pi_weight_driver

* vlow sits a pfet diode and a resistor below vdd at sixteen times the bias
* current: with 50 uA in, 1.27 V at tt, 1.21 V at ss and 105 C, 1.31 V at ff and
* -40 C and 1.43 V at ss and -40 C, which leaves the sink 0.28 V or more for its
* 0.2 V of overdrive. vlow takes charge when the clocks start and when a code
* step pulls an enable gate down into it: the rail's 0.7 kohm holds a sweep of a
* code every 2 ns to about 3 mV, and the clocks' start from rest dips it by about
* 18 mV for some 35 ns at ss. The capacitor holds the depth through a supply step.
.subckt pi_enable_rail nbias vlow vdd vss
xdiode mid mid vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 m=16 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ wide, so its drop stays near threshold
xdepth mid vlow vss sky130_fd_pr__res_high_po w=5.73 l=9.5                                             $ sets the rest of the depth
xsink vlow nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ about 800 uA, sixteen copies of the bias diode
xhold vlow vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=5                                                  $ 9 pF to vdd
.ends pi_enable_rail

* The enable devices sit next to the mix node, so a disabled side switching
* its input only moves an inner node.
.subckt pi_unit slow_i slow_q w wb gi gq mix vdd vss
xpi top_i slow_i vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94     $ four times the nfet for a short mixer delay at ss
xpi_en mix gi top_i vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94      $ same as its stack partner
xni_en mix wb bottom_i vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ smallest, sets the unit current
xni bottom_i slow_i vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ smallest, sets the unit current
xpq top_q slow_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94     $ same as the I side
xpq_en mix gq top_q vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94     $ same as the I side
xnq_en mix w bottom_q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ same as the I side
xnq bottom_q slow_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ same as the I side
.ends pi_unit

* Half a mixer, 16 units. A whole mixer would take 133 ports, and ngspice 45
* reads the ports of a subcircuit past its 100th wrongly when a deck defines a
* parameter of the same name (vdd): the units' supply was left unconnected.
.subckt pi_mixer_half slow_i slow_q mix w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7 wb8 wb9 wb10 wb11 wb12 wb13 wb14 wb15 gi0 gi1 gi2 gi3 gi4 gi5 gi6 gi7 gi8 gi9 gi10 gi11 gi12 gi13 gi14 gi15 gq0 gq1 gq2 gq3 gq4 gq5 gq6 gq7 gq8 gq9 gq10 gq11 gq12 gq13 gq14 gq15 vdd vss
xunit0 slow_i slow_q w0 wb0 gi0 gq0 mix vdd vss pi_unit
xunit1 slow_i slow_q w1 wb1 gi1 gq1 mix vdd vss pi_unit
xunit2 slow_i slow_q w2 wb2 gi2 gq2 mix vdd vss pi_unit
xunit3 slow_i slow_q w3 wb3 gi3 gq3 mix vdd vss pi_unit
xunit4 slow_i slow_q w4 wb4 gi4 gq4 mix vdd vss pi_unit
xunit5 slow_i slow_q w5 wb5 gi5 gq5 mix vdd vss pi_unit
xunit6 slow_i slow_q w6 wb6 gi6 gq6 mix vdd vss pi_unit
xunit7 slow_i slow_q w7 wb7 gi7 gq7 mix vdd vss pi_unit
xunit8 slow_i slow_q w8 wb8 gi8 gq8 mix vdd vss pi_unit
xunit9 slow_i slow_q w9 wb9 gi9 gq9 mix vdd vss pi_unit
xunit10 slow_i slow_q w10 wb10 gi10 gq10 mix vdd vss pi_unit
xunit11 slow_i slow_q w11 wb11 gi11 gq11 mix vdd vss pi_unit
xunit12 slow_i slow_q w12 wb12 gi12 gq12 mix vdd vss pi_unit
xunit13 slow_i slow_q w13 wb13 gi13 gq13 mix vdd vss pi_unit
xunit14 slow_i slow_q w14 wb14 gi14 gq14 mix vdd vss pi_unit
xunit15 slow_i slow_q w15 wb15 gi15 gq15 mix vdd vss pi_unit
.ends pi_mixer_half

.subckt pi_output mix ck vdd vss
xp ck mix vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58      $ fan-out 4 into the clock buffer
xn ck mix vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58      $ half the pfet
cwire ck vss 20f      $ est. wire
.ends pi_output
