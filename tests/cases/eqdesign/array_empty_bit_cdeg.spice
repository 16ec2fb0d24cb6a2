* Test case: a capacitor array whose bit 2 switches nothing
.subckt ctle9_cdeg sa sb c0 c1 c2 c3 cb0 cb1 cb2 cb3 vss
xcbase_a sa vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=20 $ base
xcbase_b sb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=20 $ base
xc0_a sa nc0_a sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=1 $ unit
xsc0_a nc0_a cb0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=1 $ switch
xc0_b sb nc0_b sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=1 $ unit
xsc0_b nc0_b cb0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=1 $ switch
xc1_a sa nc1_a sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=2 $ units
xsc1_a nc1_a cb1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=2 $ switches
xc1_b sb nc1_b sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=2 $ units
xsc1_b nc1_b cb1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=2 $ switches
xc3_a sa nc3_a sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=8 $ units
xsc3_a nc3_a cb3 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=8 $ switches
xc3_b sb nc3_b sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=8 $ units
xsc3_b nc3_b cb3 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=8 $ switches
cwire_a sa vss 1e-14 $ wire
.ends ctle9_cdeg
