* Test case: a width with a unit suffix, which the check does not guess at
.subckt loads vdd out_p vss
xload_p vdd out_p vss sky130_fd_pr__res_high_po w=5.73u l=3.29 $ suffix
.ends loads
