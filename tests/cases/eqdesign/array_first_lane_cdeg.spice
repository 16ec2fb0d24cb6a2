* Test case: the first lane's stage-1 capacitor array, a fixed base with no switched unit
.subckt ctle1_cdeg sa sb c0 c1 c2 c3 cb0 cb1 cb2 cb3 vss

* fixed base
xcbase_a sa vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=25 $ 25 x 234.1 fF sets Cs where every bit is off
xcbase_b sb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=25 $ 25 x 234.1 fF sets Cs where every bit is off

* bit 0 has no capacitors

* bit 1 has no capacitors

* bit 2 has no capacitors

* bit 3 has no capacitors

cwire_a sa vss 1e-14 $ est. wire
cwire_b sb vss 1e-14 $ est. wire
.ends ctle1_cdeg
