* Clock receivers for the bench quadrature clocks

.subckt clkin ck_i ck_q ck_ib ck_qb ph_i ph_q ph_ib ph_qb vdd vss

* Each phase is the inverse of the opposite input, so one inverting stage
* keeps the phase order and we save a stage of supply-sensitive delay.
xreceive_i ck_ib ph_i vdd vss clkin_inverter
xreceive_q ck_qb ph_q vdd vss clkin_inverter
xreceive_ib ck_i ph_ib vdd vss clkin_inverter
xreceive_qb ck_q ph_qb vdd vss clkin_inverter

* routing to both interpolators
cwire_i ph_i vss 30f      $ est. wire
cwire_q ph_q vss 30f      $ est. wire
cwire_ib ph_ib vss 30f    $ est. wire
cwire_qb ph_qb vss 30f    $ est. wire

.ends clkin

.subckt clkin_inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58    $ 120 fF of two interpolators and wire in 40 ps at ss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58    $ half the pfet for equal edges
.ends clkin_inverter
