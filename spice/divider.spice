* Divider of the data clock: ck / 4 to ck250 and ck / 16 to ck62, from two self-starting counters

* Static master-slave flop, rising edge of ckp. Static storage lets the ck62 stage hold
* its state through the 4 ns between ck250 edges at 105 C.
.subckt divider_flop d q ckp ckn vdd vss wn=0.42 wp=0.84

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
.ends divider_flop

.subckt divider ck ck250 ck62 vdd vss

* Both counters are 2-bit Johnson rings, whose four states are all legal, so they run from any
* power-up state without a reset.

* fast clock
xn1 ckn_a ck vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives 2 flops and the ckp_a stage
xp1 ckn_a ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ twice n
xn2 ckp_a ckn_a vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives 2 flops
xp2 ckp_a ckn_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ twice n

* ring of 4 on ck
xa nb qa ckp_a ckn_a vdd vss divider_flop
xb qa qb ckp_a ckn_a vdd vss divider_flop
xn3 nb qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one flop input
xp3 nb qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n

* ck250 driver
xn4 b1 qb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives the large ck250 stage
xp4 b1 qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ twice n
xn5 ck250 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 4 demux inputs and the RTL wire, about 70 fF
xp5 ck250 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice n

* slow clock, rising with ck250
xn6 ckn_c qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives 2 flops at 250 MHz
xp6 ckn_c qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n
xn7 ckp_c ckn_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives 2 flops at 250 MHz
xp7 ckp_c ckn_c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n

* ring of 4 on ck250
xc nd qc ckp_c ckn_c vdd vss divider_flop
xd qc qd ckp_c ckn_c vdd vss divider_flop
xn8 nd qd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one flop input
xp8 nd qd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n

* ck62 driver
xn9 d1 qd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the ring
xp9 d1 qd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n
xn10 ck62 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ RTL wire, about 30 fF
xp10 ck62 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ twice n

* wiring
cw1 ckp_a vss 2f $ est. wire
cw2 ckn_a vss 2f $ est. wire
cw3 ckp_c vss 2f $ est. wire
cw4 ckn_c vss 2f $ est. wire
cw5 qb vss 2f $ est. wire
cw6 qd vss 2f $ est. wire
cw7 b1 vss 1f $ est. wire
cw8 d1 vss 1f $ est. wire
.ends divider
