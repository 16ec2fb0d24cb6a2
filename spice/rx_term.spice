* Input termination and pad protection

.subckt rx_term pad_p pad_n vcm vdd vss

* 50 ohm per side
* Four 200 ohm legs in parallel. Each leg's poly head is about 59 ohm at this width,
* so the body is only 2.24 um long and the head sets a third of the value.
xterm_p pad_p vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.24 m=4      $ 59 ohm head + 141 ohm body = 200 ohm a leg
xterm_n pad_n vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.24 m=4      $ 59 ohm head + 141 ohm body = 200 ohm a leg

* ESD clamps to both rails
* Both clamps are gated-off MOS devices, whose drain junctions are the n+/pwell and p+/nwell
* diodes to the rails. The kit's diode models of the same junctions stopped the lane transient
* with a time step too small, while the MOS junction model runs cleanly.
xesd_p_low pad_p vss vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=58 as=72.5 pd=20 ps=30      $ off, 5 drain strips of 10 x 1.16 um, about 80 fF at 1.25 V reverse
xesd_p_high pad_p vdd vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=58 as=72.5 pd=20 ps=30      $ off, 5 drain strips of 10 x 1.16 um, about 60 fF at 0.55 V reverse
xesd_n_low pad_n vss vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=58 as=72.5 pd=20 ps=30      $ off, 5 drain strips of 10 x 1.16 um, about 80 fF at 1.25 V reverse
xesd_n_high pad_n vdd vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=58 as=72.5 pd=20 ps=30      $ off, 5 drain strips of 10 x 1.16 um, about 60 fF at 0.55 V reverse

* pad and route
cpad_p pad_p vss 30f      $ est. wire
cpad_n pad_n vss 30f      $ est. wire

.ends rx_term
