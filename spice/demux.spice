* 1:4 demux of one slicer

* The first flop samples d a few gate delays after the falling edge of clk, which is the
* middle of the slicer's output window. Four flops shift on that sample clock, and four launch
* flops take the word on the falling edge of ck250, with out0 holding the earliest bit. The
* divider places that edge between the shift edges of the copies on ck_d and on ck_d_b, so one
* ck250 serves both data slicers.

* Static master-slave flop, rising edge of ckp. The output inverter width is a
* parameter because the launch flops drive the RTL wire.
.subckt demux_flop d q ckp ckn vdd vss wn=0.42 wp=0.84

* master, open while ckp is low
xn1 d ckn m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate, drives one node
xp1 d ckp m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, passes the high level
xn2 mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives slave gate only
xp2 mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for a centred threshold

* master keeper
xp3 k1 mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds m only
xp4 m ckn k1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked half of keeper
xn3 m ckp k2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked half of keeper
xn4 k2 mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds m only

* slave, open while ckp is high
xn5 mb ckp s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
xp5 mb ckn s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, passes the high level
xn6 q s vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58} $ set by the load on q
xp6 q s vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58} $ twice n for equal edges

* slave keeper
xp7 k3 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds s only
xp8 s ckp k3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked half of keeper
xn7 s ckn k4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked half of keeper
xn8 k4 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds s only

cm m vss 0.5f $ est. wire
cs s vss 0.5f $ est. wire
.ends demux_flop

.subckt demux d clk ck250 out0 out1 out2 out3 vdd vss

* Sample clock, rising three gate delays after the falling edge of clk. That is mid-window for
* a slicer whose q settles about 200 ps after its clock, and the gate delays track the slicer's
* clk-to-q over the corners. The monitor's copy must get ck_d here while its d comes from the
* slicer on ck_m, so its bits enter the data clock domain at this flop with about a quarter
* period to spare at either end of the +-32-code offset.
xn10 sd1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on the slicer clock wire
xp10 sd1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n
xn11 ckn_s sd1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives 4 flops
xp11 ckn_s sd1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ twice n
xn12 ckp_s ckn_s vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives 4 flops
xp12 ckp_s ckn_s vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ twice n

* collecting shift register
xs0 d s0 ckp_s ckn_s vdd vss demux_flop
xs1 s0 s1 ckp_s ckn_s vdd vss demux_flop
xs2 s1 s2 ckp_s ckn_s vdd vss demux_flop
xs3 s2 s3 ckp_s ckn_s vdd vss demux_flop

* launch delay
* The data slicer 1 copy shifts and the divider toggles on the same rising edge of ck_d, so in
* the lane the launch came only 60 to 90 ps after that copy's shift at tt. Four inverters move
* the launch about 150 ps later, near the middle between the two copies' shifts.
xn16 ld1 ck250 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, about 35 ps a stage
xp16 ld1 ck250 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n
xn17 ld2 ld1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum delay stage
xp17 ld2 ld1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n
xn18 ld3 ld2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum delay stage
xp18 ld3 ld2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n
xn19 ld4 ld3 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives the launch clock stage
xp19 ld4 ld3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ twice n

* launch clock, rising at the falling edge of ck250 plus the delay
xn20 ckp_o ld4 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives 4 flops
xp20 ckp_o ld4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ twice n
xn21 ckn_o ckp_o vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives 4 flops
xp21 ckn_o ckp_o vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ twice n

* launch flops, out0 holds the earliest bit
xo0 s3 out0 ckp_o ckn_o vdd vss demux_flop wn=0.84 wp=1.68
xo1 s2 out1 ckp_o ckn_o vdd vss demux_flop wn=0.84 wp=1.68
xo2 s1 out2 ckp_o ckn_o vdd vss demux_flop wn=0.84 wp=1.68
xo3 s0 out3 ckp_o ckn_o vdd vss demux_flop wn=0.84 wp=1.68

* wiring
cw1 sd1 vss 1f $ est. wire
cw2 ckn_s vss 4f $ est. wire
cw_ld2 ld2 vss 1f $ est. wire
cw_ld4 ld4 vss 1f $ est. wire
cw3 ckp_s vss 4f $ est. wire
cw4 ckn_o vss 4f $ est. wire
cw5 ckp_o vss 4f $ est. wire
cw6 s0 vss 2f $ est. wire
cw7 s1 vss 2f $ est. wire
cw8 s2 vss 2f $ est. wire
cw9 s3 vss 2f $ est. wire
.ends demux
