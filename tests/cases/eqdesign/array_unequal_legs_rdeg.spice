* Test case: bit 3 of a resistor array has legs of a longer unit
.subckt ctle9_rdeg sa sb c0 c1 c2 c3 cb0 cb1 cb2 cb3 vss
xrbase_a sa nbase vss sky130_fd_pr__res_high_po w=2.85 l=1.6 m=3 $ base
xrbase_b nbase sb vss sky130_fd_pr__res_high_po w=2.85 l=1.6 m=3 $ base
xr0_a sa n0a vss sky130_fd_pr__res_high_po w=2.85 l=1.6 m=1 $ leg
xs0 n0a cb0 n0b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 $ switch
xr0_b n0b sb vss sky130_fd_pr__res_high_po w=2.85 l=1.6 m=1 $ leg
xr1_a sa n1a vss sky130_fd_pr__res_high_po w=2.85 l=1.6 m=2 $ leg
xs1 n1a cb1 n1b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 $ switch
xr1_b n1b sb vss sky130_fd_pr__res_high_po w=2.85 l=1.6 m=2 $ leg
xr2_a sa n2a vss sky130_fd_pr__res_high_po w=2.85 l=1.6 m=4 $ four legs
xs2 n2a cb2 n2b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 $ switches
xr2_b n2b sb vss sky130_fd_pr__res_high_po w=2.85 l=1.6 m=4 $ four legs
xr3_a sa n3a vss sky130_fd_pr__res_high_po w=2.85 l=1.9 m=8 $ eight legs
xs3 n3a cb3 n3b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=8 $ switches
xr3_b n3b sb vss sky130_fd_pr__res_high_po w=2.85 l=1.9 m=8 $ eight legs
.ends ctle9_rdeg
