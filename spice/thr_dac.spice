* Tristeq threshold DAC: two channels, each code c6..c0 is two's complement and thr_p-thr_n moves about 12 mV per step

* one channel
.subckt thr_dac_channel c0 c1 c2 c3 c4 c5 c6 bias thr_p thr_n vdd vss

* loads
xload_p vdd thr_p vss sky130_fd_pr__res_high_po w=1 l=29.5 $ 10 kOhm with heads, 0.4 V swing from 40 uA
xload_n vdd thr_n vss sky130_fd_pr__res_high_po w=1 l=29.5 $ matched to xload_p
xdecap_p thr_p vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF absorbs the slicer kickback, 5 ns settling
xdecap_n thr_n vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ matched to xdecap_p

* common-mode sinks
* Side p carries one unit more, so that code 0 gives zero difference.
xfixed_p thr_p bias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=27 m=27 $ 27 units, about 17 uA, sets the output common mode near 0.69 vdd
xfixed_n thr_n bias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=26 m=26 $ 26 units

* binary-weighted sinks and steering
xsink0 sink0 bias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1 unit of 0.625 uA for bit 0
xsteer0_n thr_n c0 sink0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, its drop is under 10 mV
xsteer0_p thr_p c0_b sink0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to the other switch
xsink1 sink1 bias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2 $ 2 units of 0.625 uA for bit 1
xsteer1_n thr_n c1 sink1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, its drop is under 10 mV
xsteer1_p thr_p c1_b sink1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to the other switch
xsink2 sink2 bias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4 m=4 $ 4 units of 0.625 uA for bit 2
xsteer2_n thr_n c2 sink2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, its drop is under 10 mV
xsteer2_p thr_p c2_b sink2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to the other switch
xsink3 sink3 bias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=8 m=8 $ 8 units of 0.625 uA for bit 3
xsteer3_n thr_n c3 sink3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, its drop is under 10 mV
xsteer3_p thr_p c3_b sink3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to the other switch
xsink4 sink4 bias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=16 m=16 $ 16 units of 0.625 uA for bit 4
xsteer4_n thr_n c4 sink4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, its drop is under 10 mV
xsteer4_p thr_p c4_b sink4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to the other switch
xsink5 sink5 bias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=32 m=32 $ 32 units of 0.625 uA for bit 5
xsteer5_n thr_n c5 sink5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, its drop is under 10 mV
xsteer5_p thr_p c5_b sink5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to the other switch
xsink6 sink6 bias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=64 m=64 $ 64 units of 0.625 uA for bit 6
xsteer6_n thr_n c6_b sink6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, its drop is under 10 mV
xsteer6_p thr_p c6 sink6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to the other switch

* code complements
xinv0_p c0_b c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
xinv0_n c0_b c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
xinv1_p c1_b c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
xinv1_n c1_b c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
xinv2_p c2_b c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
xinv2_n c2_b c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
xinv3_p c3_b c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
xinv3_n c3_b c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
xinv4_p c4_b c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
xinv4_n c4_b c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
xinv5_p c5_b c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
xinv5_n c5_b c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
xinv6_p c6_b c6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
xinv6_n c6_b c6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size

* wiring
cwire_thr_p thr_p vss 10f $ est. wire to a slicer
cwire_thr_n thr_n vss 10f $ est. wire to a slicer

.ends thr_dac_channel

* Channel A drives error slicer 1 and channel B the monitor. The data slicers tie both threshold
* gates to vcm, which sits near the output common mode here.
.subckt thr_dac a0 a1 a2 a3 a4 a5 a6 b0 b1 b2 b3 b4 b5 b6 ibias thr_a_p thr_a_n thr_b_p thr_b_n vdd vss
xreference ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=80 m=80 $ 80 units take the 50 uA, 0.625 uA a unit
xchannel_a a0 a1 a2 a3 a4 a5 a6 ibias thr_a_p thr_a_n vdd vss thr_dac_channel
xchannel_b b0 b1 b2 b3 b4 b5 b6 ibias thr_b_p thr_b_n vdd vss thr_dac_channel
cwire_ibias ibias vss 20f $ est. wire, bias line to both channels
.ends thr_dac
