* Tristeq slicer: StrongARM latch and SR latch; trim5..trim0 is a two's-complement code, and a positive code acts like a positive input

.subckt slicer in_p in_n thr_p thr_n clk trim0 trim1 trim2 trim3 trim4 trim5 q qb vdd vss

* main input pair
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ strong tail keeps the main pair the largest share of the discharge current
xin_p drain_p in_p tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ area 2.4 um2, 3 mV sigma for the pair
xin_n drain_n in_n tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xin_p

* threshold pair
* Each side has its own tail, so one side cannot take the current of the other at large thresholds.
xthr_p drain_n thr_p thr_tail_p vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ three quarters of the main pair
xthr_n drain_p thr_n thr_tail_n vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to xthr_p
xthr_tail_p thr_tail_p clk vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ switches on with the main tail, so the threshold pair acts from the start of evaluation
xthr_tail_n thr_tail_n clk vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ matched to xthr_tail_p

* trim legs
* Each drain node gets a clocked leg into an array of always-on units. The code moves units from one
* array to the other, so the total conductance and the load on drain_p and drain_n stay the same
* at every code. The switch sits on top so that trim_sink starts each evaluation at vss; with the
* switch at the bottom the leg started late and the range collapsed at ff and high common mode.
xtrim_clock_p drain_p clk trim_sink_p vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.3 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ its resistance sets the trim range
xtrim_clock_n drain_n clk trim_sink_n vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.3 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ matched to xtrim_clock_p
xbase_p trim_sink_p vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=14 m=14 $ fourteen units always on keep the steps even towards the ends
xbase_n trim_sink_n vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=15 m=15 $ one unit more than xbase_p centres code 0
xunit0_p trim_sink_p trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 unit of 0.42/0.65 for bit 0
xunit0_n trim_sink_n trim0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xunit0_p
xunit1_p trim_sink_p trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 $ 2 units of 0.42/0.65 for bit 1
xunit1_n trim_sink_n trim1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 $ matched to xunit1_p
xunit2_p trim_sink_p trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 $ 4 units of 0.42/0.65 for bit 2
xunit2_n trim_sink_n trim2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 $ matched to xunit2_p
xunit3_p trim_sink_p trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 $ 8 units of 0.42/0.65 for bit 3
xunit3_n trim_sink_n trim3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 $ matched to xunit3_p
xunit4_p trim_sink_p trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16 $ 16 units of 0.42/0.65 for bit 4
xunit4_n trim_sink_n trim4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16 $ matched to xunit4_p
xunit5_p trim_sink_p trim5_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32 $ 32 units of 0.42/0.65 for bit 5
xunit5_n trim_sink_n trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32 $ matched to xunit5_p

* trim complements
xtrim_inv0_p trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
xtrim_inv0_n trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
xtrim_inv1_p trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
xtrim_inv1_n trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
xtrim_inv2_p trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
xtrim_inv2_n trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
xtrim_inv3_p trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
xtrim_inv3_n trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
xtrim_inv4_p trim4_b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
xtrim_inv4_n trim4_b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
xtrim_inv5_p trim5_b trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
xtrim_inv5_n trim5_b trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size

* cross-coupled latch
xlatch_np latch_p latch_n drain_p vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ its mismatch reaches the input almost 1 to 1, so area 0.9 um2
xlatch_nn latch_n latch_p drain_n vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to xlatch_np
xlatch_pp latch_p latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the winning side at vdd
xlatch_pn latch_n latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xlatch_pp

* precharge
xpre_latch_p latch_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores latch_p within the 310 ps low phase of ck_d at ss
xpre_latch_n latch_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xpre_latch_p
xpre_drain_p drain_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ restores drain_p within the 310 ps low phase of ck_d at ss
xpre_drain_n drain_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to xpre_drain_p

* isolation inverters
xset_p set latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal light load on both latch nodes
xset_n set latch_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal light load on both latch nodes
xreset_p reset latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to xset_p
xreset_n reset latch_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xset_n
xset_b_p set_b set vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the q pull-up
xset_b_n set_b set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the q pull-up
xreset_b_p reset_b reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to xset_b_p
xreset_b_n reset_b reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xset_b_n

* SR latch
* q and qb are driven from both sides, so either decision takes the same delay. Only the isolation
* inverters load the latch nodes, because a pull-up gated there fed the held state back as hysteresis.
xq_up q set_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the demux flop input
xq_down q reset vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ twice the keeper strength
xqb_up qb reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xq_up
xqb_down qb set vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matched to xq_down
xkeep_q_p q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, holds q through precharge
xkeep_q_n q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xkeep_qb_p qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xkeep_qb_n qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper

* wiring
cwire_drain_p drain_p vss 1f $ est. wire
cwire_drain_n drain_n vss 1f $ est. wire
cwire_latch_p latch_p vss 1f $ est. wire
cwire_latch_n latch_n vss 1f $ est. wire
cwire_tail tail vss 0.5f $ est. wire
cwire_clk clk vss 3f $ est. wire
cwire_q q vss 1f $ est. wire
cwire_qb qb vss 1f $ est. wire

.ends slicer
