* First CTLE stage, with the calibration pair for mute

.subckt ctle1 in_p in_n out_p out_n code0 code1 code2 code3 mute vcm ibias vdd vss

* Source-degenerated NMOS pair with res_high_po loads. Each pair drives the
* loads through drain switches, and mute steers the current from the input
* pair to a calibration pair whose gates sit on vcm. The idle pair keeps its
* tails, which pull its sources to vss, and its drain switches are held off
* so the far end's data never reaches the loads. Loads, tails and the output
* common mode are the same in both modes, so the trim sees the mission-mode
* offsets of everything behind this stage.

* loads
xload_p vdd out_p vss sky130_fd_pr__res_high_po w=5.73 l=3.29      $ 259 ohm with its heads, 1.9 mA drops 0.27*vdd
xload_n vdd out_n vss sky130_fd_pr__res_high_po w=5.73 l=3.29      $ 259 ohm with its heads, 1.9 mA drops 0.27*vdd

* input pair
xswitch_p out_n mute_b mid_p vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9      $ cascode, saturated down to the lowest output at ss and -40 C
xswitch_n out_p mute_b mid_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9      $ cascode, saturated down to the lowest output at ss and -40 C
xinput_p mid_p in_p sa vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8      $ 1.9 mA with 0.25 V left for the tail at ss and -40 C
xinput_n mid_n in_n sb vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8      $ 1.9 mA with 0.25 V left for the tail at ss and -40 C
xtail_p sa tail_gate vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18      $ 1.9 mA, saturated down to 0.25 V
xtail_n sb tail_gate vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18      $ 1.9 mA, saturated down to 0.25 V

* degeneration
xresistors sa sb code0 code1 code2 code3 cb0 cb1 cb2 cb3 vss ctle1_rdeg
xcapacitors sa sb code0 code1 code2 code3 cb0 cb1 cb2 cb3 vss ctle1_cdeg

* calibration pair
xcal_switch_p out_n mute cal_mid_p vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9      $ same as the input side
xcal_switch_n out_p mute cal_mid_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9      $ same as the input side
xcal_p cal_mid_p vcm cal_a vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8      $ same as the input pair
xcal_n cal_mid_n vcm cal_b vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8      $ same as the input pair
xcal_tail_p cal_a tail_gate vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18      $ same as the input tails
xcal_tail_n cal_b tail_gate vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18      $ same as the input tails

* The calibration pair gets its own copy of the resistor array, so its
* offset sees the same DC gain at every code as the input pair's.
xcal_resistors cal_a cal_b code0 code1 code2 code3 cb0 cb1 cb2 cb3 vss ctle1_rdeg

* tail bias
xctle1_bias tail_gate ibias vdd vss ctle1_bias

* control inverters
xinvert_mute mute mute_b vdd vss ctle1_inverter
xinvert_code0 code0 cb0 vdd vss ctle1_inverter
xinvert_code1 code1 cb1 vdd vss ctle1_inverter
xinvert_code2 code2 cb2 vdd vss ctle1_inverter
xinvert_code3 code3 cb3 vdd vss ctle1_inverter

.ends ctle1

* Replica bias for the tails. A fixed tail current cannot hold the output
* common mode in 1.10 to 1.45 V, because res_high_po spreads by -18 to +18 %
* over corner and temperature on top of the 5 % supply. We set the tail
* current so that a scaled replica of one load drops 3/11 of vdd, which puts
* the outputs near 0.73*vdd at every corner.
.subckt ctle1_bias tail_gate ibias vdd vss

* bias mirror
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ takes the 50 uA from the bias block
xmirror pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ 25 uA for the amplifier
xpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ 25 uA
xptail amp_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ 25 uA, copy of the diode

* reference at 3/22 of vdd
xdivider1 vdd divider1 vss sky130_fd_pr__res_high_po w=0.69 l=6.41      $ unit of a 78 kohm divider, 23 uA
xdivider2 divider1 divider2 vss sky130_fd_pr__res_high_po w=0.69 l=6.41      $ divider unit
xdivider3 divider2 divider3 vss sky130_fd_pr__res_high_po w=0.69 l=6.41      $ divider unit
xdivider4 divider3 divider4 vss sky130_fd_pr__res_high_po w=0.69 l=6.41      $ divider unit
xdivider5 divider4 divider5 vss sky130_fd_pr__res_high_po w=0.69 l=6.41      $ divider unit
xdivider6 divider5 divider6 vss sky130_fd_pr__res_high_po w=0.69 l=6.41      $ divider unit
xdivider7 divider6 divider7 vss sky130_fd_pr__res_high_po w=0.69 l=6.41      $ divider unit
xdivider8 divider7 divider8 vss sky130_fd_pr__res_high_po w=0.69 l=6.41      $ divider unit
xdivider9 divider8 divider9 vss sky130_fd_pr__res_high_po w=0.69 l=6.41      $ divider unit
xdivider10 divider9 divider10 vss sky130_fd_pr__res_high_po w=0.69 l=6.41      $ divider unit
xdivider11 divider10 divider11 vss sky130_fd_pr__res_high_po w=0.69 l=6.41      $ divider unit
xdivider12 divider11 divider12 vss sky130_fd_pr__res_high_po w=0.69 l=6.41      $ divider unit
xdivider13 divider12 divider13 vss sky130_fd_pr__res_high_po w=0.69 l=6.41      $ divider unit
xdivider14 divider13 divider14 vss sky130_fd_pr__res_high_po w=0.69 l=6.41      $ divider unit
xdivider15 divider14 divider15 vss sky130_fd_pr__res_high_po w=0.69 l=6.41      $ divider unit
xdivider16 divider15 divider16 vss sky130_fd_pr__res_high_po w=0.69 l=6.41      $ divider unit
xdivider17 divider16 divider17 vss sky130_fd_pr__res_high_po w=0.69 l=6.41      $ divider unit
xdivider18 divider17 divider18 vss sky130_fd_pr__res_high_po w=0.69 l=6.41      $ divider unit
xdivider19 divider18 reference vss sky130_fd_pr__res_high_po w=0.69 l=6.41      $ divider unit
xdivider20 reference divider20 vss sky130_fd_pr__res_high_po w=0.69 l=6.41      $ divider unit
xdivider21 divider20 divider21 vss sky130_fd_pr__res_high_po w=0.69 l=6.41      $ divider unit
xdivider22 divider21 vss vss sky130_fd_pr__res_high_po w=0.69 l=6.41      $ divider unit

* load replica
xreplica replica_drain tail_gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58      $ one fortieth of a tail, 48 uA
xrdiode replica_drain replica_drain vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16      $ 48 uA at Vov 0.2 V
xrmirror replica_top replica_drain vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16      $ copy of the diode
xrload_top replica_top replica vss sky130_fd_pr__res_high_po w=0.69 l=9.21      $ half of 40 loads less 6 %, the tails run short of the replica at their low Vds
xrload_bottom replica vss vss sky130_fd_pr__res_high_po w=0.69 l=9.21      $ the other half

* Error amplifier. Both inputs are taken at half the replica drop, so the
* PMOS pair keeps its tail out of triode at ss and -40 C. The replica goes
* to the side that drives the output, for negative feedback.
xamp_ref amp_mirror reference amp_tail vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ 11 uA, matched pair
xamp_replica tail_gate replica amp_tail vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ 11 uA, matched pair
xamp_diode amp_mirror amp_mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ 11 uA, Vgs close to the tail gate
xamp_load tail_gate amp_mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ copy of the diode

.ends ctle1_bias

.subckt ctle1_inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ static control, minimum size
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58      $ static control, minimum size
.ends ctle1_inverter
