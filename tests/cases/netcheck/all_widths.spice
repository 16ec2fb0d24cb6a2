* Test case: one resistor at each generator width, one written over two lines
.subckt widths a b vss
x1 a b vss sky130_fd_pr__res_high_po w=0.35 l=2
x2 a b vss sky130_fd_pr__res_high_po w=0.69 l=2 m=2
x3 a b vss sky130_fd_pr__res_high_po w=1.41 l=0.5
x4 a b vss sky130_fd_pr__res_high_po
+ w=2.85 l=1.98
x5 a b vss sky130_fd_pr__res_high_po w=5.73 l=3.29 $ load
.ends widths
