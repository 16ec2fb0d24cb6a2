* Test case: a resistor shorter than the generators' 0.5 um
.subckt short a b vss
x1 a b vss sky130_fd_pr__res_high_po w=2.85 l=0.4
.ends short
