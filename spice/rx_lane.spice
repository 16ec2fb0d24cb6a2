* Tristeq receiver lane top
.subckt rx_lane pad_p pad_n ck_i ck_q ck_ib ck_qb ibias_in
+ ctle0 ctle1 ctle2 ctle3 mute gain0 gain1 gain2
+ tha0 tha1 tha2 tha3 tha4 tha5 tha6 thb0 thb1 thb2 thb3 thb4 thb5 thb6
+ trd0_0 trd0_1 trd0_2 trd0_3 trd0_4 trd0_5 trd1_0 trd1_1 trd1_2 trd1_3 trd1_4 trd1_5
+ tre0_0 tre0_1 tre0_2 tre0_3 tre0_4 tre0_5 tre1_0 tre1_1 tre1_2 tre1_3 tre1_4 tre1_5
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
+ wd16 wd17 wd18 wd19 wd20 wd21 wd22 wd23 wd24 wd25 wd26 wd27 wd28 wd29 wd30 wd31 qd_i qd_q qd_ib qd_qb
+ wm0 wm1 wm2 wm3 wm4 wm5 wm6 wm7 wm8 wm9 wm10 wm11 wm12 wm13 wm14 wm15
+ wm16 wm17 wm18 wm19 wm20 wm21 wm22 wm23 wm24 wm25 wm26 wm27 wm28 wm29 wm30 wm31 qm_i qm_q qm_ib qm_qb
+ data0 data1 data2 data3 data4 data5 data6 data7 err0 err1 err2 err3 err4 err5 err6 err7 ck250 ck62 vdd vss

* termination and equaliser
xterm pad_p pad_n vcm vdd vss rx_term
xctle1 pad_p pad_n c1p c1n ctle0 ctle1 ctle2 ctle3 mute vcm ib_ctle1 vdd vss ctle1
xctle2 c1p c1n c2p c2n ctle0 ctle1 ctle2 ctle3 ib_ctle2 vdd vss ctle2
xvga c2p c2n sp sn gain0 gain1 gain2 ib_vga vdd vss vga

* threshold DAC, channel A to error slicer 1, B to the monitor
xdac tha0 tha1 tha2 tha3 tha4 tha5 tha6 thb0 thb1 thb2 thb3 thb4 thb5 thb6 ib_dac tap tan tbp tbn vdd vss thr_dac

* slicers
* Data slicers hold their threshold pair at zero differential on vcm, so all four load the VGA alike.
xsd0 sp sn vcm vcm ck_d trd0_0 trd0_1 trd0_2 trd0_3 trd0_4 trd0_5 qd0 qd0b vdd vss slicer
xsd1 sp sn vcm vcm ck_d_b trd1_0 trd1_1 trd1_2 trd1_3 trd1_4 trd1_5 qd1 qd1b vdd vss slicer
xse1 sp sn tap tan ck_d_b tre1_0 tre1_1 tre1_2 tre1_3 tre1_4 tre1_5 qe1 qe1b vdd vss slicer
xse0 sp sn tbp tbn ck_m tre0_0 tre0_1 tre0_2 tre0_3 tre0_4 tre0_5 qe0 qe0b vdd vss slicer

* clock path
xclkin ck_i ck_q ck_ib ck_qb ph_i ph_q ph_ib ph_qb vdd vss clkin
xpid ph_i ph_q ph_ib ph_qb wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 wd16 wd17 wd18 wd19 wd20 wd21 wd22 wd23 wd24 wd25 wd26 wd27 wd28 wd29 wd30 wd31 qd_i qd_q qd_ib qd_qb ib_pi_d pid pidb vdd vss pi
xpim ph_i ph_q ph_ib ph_qb wm0 wm1 wm2 wm3 wm4 wm5 wm6 wm7 wm8 wm9 wm10 wm11 wm12 wm13 wm14 wm15 wm16 wm17 wm18 wm19 wm20 wm21 wm22 wm23 wm24 wm25 wm26 wm27 wm28 wm29 wm30 wm31 qm_i qm_q qm_ib qm_qb ib_pi_m pim pimb vdd vss pi
xcbd pid pidb ib_cb_d ck_d ck_d_b vdd vss clkbuf
xcbm pim pimb ib_cb_m ck_m ck_m_b vdd vss clkbuf
xdiv ck_d ck250 ck62 vdd vss divider

* demux, data8 and err8 interleaved with bit 0 earliest
xdmd0 qd0 ck_d ck250 data0 data2 data4 data6 vdd vss demux
xdmd1 qd1 ck_d_b ck250 data1 data3 data5 data7 vdd vss demux
xdme0 qe0 ck_d ck250 err0 err2 err4 err6 vdd vss demux
xdme1 qe1 ck_d_b ck250 err1 err3 err5 err7 vdd vss demux

* bias and supply
xbias ibias_in ib_ctle1 ib_ctle2 ib_vga ib_dac ib_pi_d ib_pi_m ib_cb_d ib_cb_m vcm vdd vss bias
xdecap vdd vss decap

* wiring between blocks
cw_pad_p pad_p vss 30f      $ est. wire: pad to ctle1, 150 um
cw_pad_n pad_n vss 30f      $ est. wire: pad to ctle1, 150 um
cw_c1p c1p vss 10f          $ est. wire: 50 um
cw_c1n c1n vss 10f          $ est. wire: 50 um
cw_c2p c2p vss 10f          $ est. wire: 50 um
cw_c2n c2n vss 10f          $ est. wire: 50 um
cw_sp sp vss 25f            $ est. wire: vga to four slicers, 120 um
cw_sn sn vss 25f            $ est. wire: vga to four slicers, 120 um
cw_ck_d ck_d vss 20f        $ est. wire: 100 um
cw_ck_d_b ck_d_b vss 20f    $ est. wire: 100 um
cw_ck_m ck_m vss 10f        $ est. wire: 50 um
cw_ck250 ck250 vss 20f      $ est. wire: to four demuxes and the logic
.ends rx_lane
