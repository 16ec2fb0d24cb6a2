* Clock buffer from the interpolator to the slicer and demux clock pins

* The interpolator's ck and ckb fall at the sampling edge, so one inverting
* stage gives rising edges at clk and clk_b.
.subckt clkbuf ck ckb ibias clk clk_b vdd vss

* The stage is not starved, so the bias current only needs a sink.
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ 50 uA at Vov 0.2 V

xtrue ck clk vdd vss clkbuf_driver
xcomp ckb clk_b vdd vss clkbuf_driver

* distribution to slicers, demuxes and divider
cwire_true clk vss 40f      $ est. wire
cwire_comp clk_b vss 40f    $ est. wire

.ends clkbuf

.subckt clkbuf_driver in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58      $ 150 fF in about 40 ps at ss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58      $ half the pfet
.ends clkbuf_driver
