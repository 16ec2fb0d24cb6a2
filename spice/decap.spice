* Supply decoupling for one lane

.subckt decap vdd vss

* MIM array, 8 rows of 8 units
* Sixty-four units rather than 56 keep 103 pF at the low capacitance corner.
xrow0 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=8      $ 30 um unit, largest allowed square
xrow1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=8      $ 30 um unit, largest allowed square
xrow2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=8      $ 30 um unit, largest allowed square
xrow3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=8      $ 30 um unit, largest allowed square
xrow4 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=8      $ 30 um unit, largest allowed square
xrow5 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=8      $ 30 um unit, largest allowed square
xrow6 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=8      $ 30 um unit, largest allowed square
xrow7 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=8      $ 30 um unit, largest allowed square

.ends decap
