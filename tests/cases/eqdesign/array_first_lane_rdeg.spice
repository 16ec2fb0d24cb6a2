* Test case: the first lane's stage-1 resistor array, whose bits carry 5, 5, 12 and 26 legs
.subckt ctle1_rdeg sa sb c0 c1 c2 c3 cb0 cb1 cb2 cb3 vss

* always-on base
xrbase_a_u0 sa rbase_a_1 vss sky130_fd_pr__res_high_po w=2 l=1 m=13 $ 13 legs of 3357 ohm set Rs at the top code
xrbase_a_u1 rbase_a_1 rbase_a_2 vss sky130_fd_pr__res_high_po w=2 l=1 m=13 $ unit 2 of 4
xrbase_a_u2 rbase_a_2 rbase_a_3 vss sky130_fd_pr__res_high_po w=2 l=1 m=13 $ unit 3 of 4
xrbase_a_u3 rbase_a_3 nbase vss sky130_fd_pr__res_high_po w=2 l=1 m=13 $ unit 4 of 4
xrbase_b_u0 nbase rbase_b_1 vss sky130_fd_pr__res_high_po w=2 l=1 m=13 $ second half of each base leg
xrbase_b_u1 rbase_b_1 rbase_b_2 vss sky130_fd_pr__res_high_po w=2 l=1 m=13 $ unit 2 of 4
xrbase_b_u2 rbase_b_2 rbase_b_3 vss sky130_fd_pr__res_high_po w=2 l=1 m=13 $ unit 3 of 4
xrbase_b_u3 rbase_b_3 sb vss sky130_fd_pr__res_high_po w=2 l=1 m=13 $ unit 4 of 4

* bit 0, off when c0 is set
xr0_a_u0 sa r0_a_1 vss sky130_fd_pr__res_high_po w=2 l=1 m=5 $ 5 legs step 1/Rs for code bit 0
xr0_a_u1 r0_a_1 r0_a_2 vss sky130_fd_pr__res_high_po w=2 l=1 m=5 $ unit 2 of 4
xr0_a_u2 r0_a_2 r0_a_3 vss sky130_fd_pr__res_high_po w=2 l=1 m=5 $ unit 3 of 4
xr0_a_u3 r0_a_3 nr0_a vss sky130_fd_pr__res_high_po w=2 l=1 m=5 $ unit 4 of 4
xsr0 nr0_a cb0 nr0_b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=5 $ 365.8 ohm per leg, 10.9 % of the leg
xr0_b_u0 nr0_b r0_b_1 vss sky130_fd_pr__res_high_po w=2 l=1 m=5 $ second half of each leg
xr0_b_u1 r0_b_1 r0_b_2 vss sky130_fd_pr__res_high_po w=2 l=1 m=5 $ unit 2 of 4
xr0_b_u2 r0_b_2 r0_b_3 vss sky130_fd_pr__res_high_po w=2 l=1 m=5 $ unit 3 of 4
xr0_b_u3 r0_b_3 sb vss sky130_fd_pr__res_high_po w=2 l=1 m=5 $ unit 4 of 4

* bit 1, off when c1 is set
xr1_a_u0 sa r1_a_1 vss sky130_fd_pr__res_high_po w=2 l=1 m=5 $ 5 legs step 1/Rs for code bit 1
xr1_a_u1 r1_a_1 r1_a_2 vss sky130_fd_pr__res_high_po w=2 l=1 m=5 $ unit 2 of 4
xr1_a_u2 r1_a_2 r1_a_3 vss sky130_fd_pr__res_high_po w=2 l=1 m=5 $ unit 3 of 4
xr1_a_u3 r1_a_3 nr1_a vss sky130_fd_pr__res_high_po w=2 l=1 m=5 $ unit 4 of 4
xsr1 nr1_a cb1 nr1_b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=5 $ 365.8 ohm per leg, 10.9 % of the leg
xr1_b_u0 nr1_b r1_b_1 vss sky130_fd_pr__res_high_po w=2 l=1 m=5 $ second half of each leg
xr1_b_u1 r1_b_1 r1_b_2 vss sky130_fd_pr__res_high_po w=2 l=1 m=5 $ unit 2 of 4
xr1_b_u2 r1_b_2 r1_b_3 vss sky130_fd_pr__res_high_po w=2 l=1 m=5 $ unit 3 of 4
xr1_b_u3 r1_b_3 sb vss sky130_fd_pr__res_high_po w=2 l=1 m=5 $ unit 4 of 4

* bit 2, off when c2 is set
xr2_a_u0 sa r2_a_1 vss sky130_fd_pr__res_high_po w=2 l=1 m=12 $ 12 legs step 1/Rs for code bit 2
xr2_a_u1 r2_a_1 r2_a_2 vss sky130_fd_pr__res_high_po w=2 l=1 m=12 $ unit 2 of 4
xr2_a_u2 r2_a_2 r2_a_3 vss sky130_fd_pr__res_high_po w=2 l=1 m=12 $ unit 3 of 4
xr2_a_u3 r2_a_3 nr2_a vss sky130_fd_pr__res_high_po w=2 l=1 m=12 $ unit 4 of 4
xsr2 nr2_a cb2 nr2_b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=12 $ 365.8 ohm per leg, 10.9 % of the leg
xr2_b_u0 nr2_b r2_b_1 vss sky130_fd_pr__res_high_po w=2 l=1 m=12 $ second half of each leg
xr2_b_u1 r2_b_1 r2_b_2 vss sky130_fd_pr__res_high_po w=2 l=1 m=12 $ unit 2 of 4
xr2_b_u2 r2_b_2 r2_b_3 vss sky130_fd_pr__res_high_po w=2 l=1 m=12 $ unit 3 of 4
xr2_b_u3 r2_b_3 sb vss sky130_fd_pr__res_high_po w=2 l=1 m=12 $ unit 4 of 4

* bit 3, off when c3 is set
xr3_a_u0 sa r3_a_1 vss sky130_fd_pr__res_high_po w=2 l=1 m=26 $ 26 legs step 1/Rs for code bit 3
xr3_a_u1 r3_a_1 r3_a_2 vss sky130_fd_pr__res_high_po w=2 l=1 m=26 $ unit 2 of 4
xr3_a_u2 r3_a_2 r3_a_3 vss sky130_fd_pr__res_high_po w=2 l=1 m=26 $ unit 3 of 4
xr3_a_u3 r3_a_3 nr3_a vss sky130_fd_pr__res_high_po w=2 l=1 m=26 $ unit 4 of 4
xsr3 nr3_a cb3 nr3_b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=26 $ 365.8 ohm per leg, 10.9 % of the leg
xr3_b_u0 nr3_b r3_b_1 vss sky130_fd_pr__res_high_po w=2 l=1 m=26 $ second half of each leg
xr3_b_u1 r3_b_1 r3_b_2 vss sky130_fd_pr__res_high_po w=2 l=1 m=26 $ unit 2 of 4
xr3_b_u2 r3_b_2 r3_b_3 vss sky130_fd_pr__res_high_po w=2 l=1 m=26 $ unit 3 of 4
xr3_b_u3 r3_b_3 sb vss sky130_fd_pr__res_high_po w=2 l=1 m=26 $ unit 4 of 4

cwire_a sa vss 1e-14 $ est. wire
cwire_b sb vss 1e-14 $ est. wire
.ends ctle1_rdeg
