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
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58      $ 150 fF in about 40 ps at ss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58       $ half the pfet
.ends clkbuf_driver
