* Input termination and pad protection

.subckt rx_term pad_p pad_n vcm vdd vss

* 50 ohm per side
* Four 200 ohm legs in parallel. Each leg's poly head is about 59 ohm at this width,
* so the body is only 2.24 um long and the head sets a third of the value.
xterm_p pad_p vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.24 m=4      $ 59 ohm head + 141 ohm body = 200 ohm a leg
xterm_n pad_n vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.24 m=4      $ 59 ohm head + 141 ohm body = 200 ohm a leg

* ESD clamps to both rails
xesd_p_low vss pad_p sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=50   $ 5 x 20 um, about 90 fF at 1.25 V reverse
xesd_p_high pad_p vdd sky130_fd_pr__diode_pd2nw_05v5 area=100 perim=50  $ 5 x 20 um, about 70 fF at 0.55 V reverse
xesd_n_low vss pad_n sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=50   $ 5 x 20 um, about 90 fF at 1.25 V reverse
xesd_n_high pad_n vdd sky130_fd_pr__diode_pd2nw_05v5 area=100 perim=50  $ 5 x 20 um, about 70 fF at 0.55 V reverse

* pad and route
cpad_p pad_p vss 30f      $ est. wire
cpad_n pad_n vss 30f      $ est. wire

.ends rx_term
