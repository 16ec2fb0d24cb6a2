* Test case: one load still at the 6 um width of the first lane
.subckt loads vdd out_p out_n vss
xload_p vdd out_p vss sky130_fd_pr__res_high_po w=5.73 l=3.29 $ generator width
xload_n vdd out_n vss sky130_fd_pr__res_high_po w=6 l=3.5 $ not a generator width
.ends loads
