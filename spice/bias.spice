* Lane bias currents and input common mode

.subckt bias ibias_in ib_ctle1 ib_ctle2 ib_vga ib_dac ib_pi_d ib_pi_m ib_cb_d ib_cb_m vcm vdd vss

* input diode and sinks
xn_in ibias_in ibias_in vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58      $ 50 uA, 4 um long so the sinks barely see their drain voltage
xn_ref pgate ibias_in vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58        $ copy of the input diode
xn_casc pcasc ibias_in vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58       $ copy of the input diode

* cascode gate
xp_casc pcasc pcasc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58            $ a sixth of the mirror width, leaves 0.27 to 0.36 V across each mirror device

* reference branch
xp_ref pref pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58           $ 50 uA near threshold, long for output resistance
xp_ref_c pgate pcasc pref vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58      $ cascode, short for output headroom

* output mirrors
xp_ctle1 m_ctle1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58       $ same as the reference, 1:1
xp_ctle1_c ib_ctle1 pcasc m_ctle1 vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ same as the reference cascode
xp_ctle2 m_ctle2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58       $ same as the reference, 1:1
xp_ctle2_c ib_ctle2 pcasc m_ctle2 vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ same as the reference cascode
xp_vga m_vga pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58           $ same as the reference, 1:1
xp_vga_c ib_vga pcasc m_vga vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58    $ same as the reference cascode
xp_dac m_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58           $ same as the reference, 1:1
xp_dac_c ib_dac pcasc m_dac vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58    $ same as the reference cascode
xp_pi_d m_pi_d pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58         $ same as the reference, 1:1
xp_pi_d_c ib_pi_d pcasc m_pi_d vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ same as the reference cascode
xp_pi_m m_pi_m pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58         $ same as the reference, 1:1
xp_pi_m_c ib_pi_m pcasc m_pi_m vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ same as the reference cascode
xp_cb_d m_cb_d pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58         $ same as the reference, 1:1
xp_cb_d_c ib_cb_d pcasc m_cb_d vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ same as the reference cascode
xp_cb_m m_cb_m pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58         $ same as the reference, 1:1
xp_cb_m_c ib_cb_m pcasc m_cb_m vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ same as the reference cascode

* gate coupling to vdd
xc_pgate pgate vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10     $ 0.2 pF, gates follow a supply step
xc_pcasc pcasc vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10     $ 0.2 pF, gates follow a supply step

* common mode divider
* Thirteen equal legs, nine below the tap, give 0.692 of the supply.
xvcm_top0 vdd vt1 vss sky130_fd_pr__res_high_po w=1 l=3      $ 1.36 kohm unit, 102 uA through the string
xvcm_top1 vt1 vt2 vss sky130_fd_pr__res_high_po w=1 l=3      $ 1.36 kohm unit, 102 uA through the string
xvcm_top2 vt2 vt3 vss sky130_fd_pr__res_high_po w=1 l=3      $ 1.36 kohm unit, 102 uA through the string
xvcm_top3 vt3 vcm vss sky130_fd_pr__res_high_po w=1 l=3      $ 1.36 kohm unit, 102 uA through the string
xvcm_bot0 vcm vb1 vss sky130_fd_pr__res_high_po w=1 l=3      $ 1.36 kohm unit, 102 uA through the string
xvcm_bot1 vb1 vb2 vss sky130_fd_pr__res_high_po w=1 l=3      $ 1.36 kohm unit, 102 uA through the string
xvcm_bot2 vb2 vb3 vss sky130_fd_pr__res_high_po w=1 l=3      $ 1.36 kohm unit, 102 uA through the string
xvcm_bot3 vb3 vb4 vss sky130_fd_pr__res_high_po w=1 l=3      $ 1.36 kohm unit, 102 uA through the string
xvcm_bot4 vb4 vb5 vss sky130_fd_pr__res_high_po w=1 l=3      $ 1.36 kohm unit, 102 uA through the string
xvcm_bot5 vb5 vb6 vss sky130_fd_pr__res_high_po w=1 l=3      $ 1.36 kohm unit, 102 uA through the string
xvcm_bot6 vb6 vb7 vss sky130_fd_pr__res_high_po w=1 l=3      $ 1.36 kohm unit, 102 uA through the string
xvcm_bot7 vb7 vb8 vss sky130_fd_pr__res_high_po w=1 l=3      $ 1.36 kohm unit, 102 uA through the string
xvcm_bot8 vb8 vss vss sky130_fd_pr__res_high_po w=1 l=3      $ 1.36 kohm unit, 102 uA through the string
xc_vcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=9          $ 16 pF, 10 ohm at 1 GHz and a 3 MHz corner with the divider

* routing to the consumers
cw_ctle1 ib_ctle1 vss 20f      $ est. wire
cw_ctle2 ib_ctle2 vss 20f      $ est. wire
cw_vga ib_vga vss 20f          $ est. wire
cw_dac ib_dac vss 20f          $ est. wire
cw_pi_d ib_pi_d vss 20f        $ est. wire
cw_pi_m ib_pi_m vss 20f        $ est. wire
cw_cb_d ib_cb_d vss 20f        $ est. wire
cw_cb_m ib_cb_m vss 20f        $ est. wire
cw_vcm vcm vss 50f             $ est. wire

.ends bias
