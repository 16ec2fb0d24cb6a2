* Test case: a netlist with no res_high_po at all
.subckt inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ pull-up
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ pull-down
.ends inverter
