* Clock path of the pi_supply decks on the lane's clock loads; the deck gives the rail vrail
* and the data and monitor PI lines (wd*, qd_*, wm*, qm_*).

* bench clocks and bias current
* The smooth sources carry no breakpoints, so their edges cut no time steps.
xclocks ck_i ck_q ck_ib ck_qb smooth_clock_source
xsource ibias_in bias_source

* slicer inputs and the other static lines
* The VGA's output common mode is 0.728 of the supply within 2 mV at tt, ss and ff (fe_op of the
* model bench). The inputs are 200 mV apart, about the eye that the lane's slicers see.
vslicer_p sp 0 {0.728*vdd + 0.1}
vslicer_n sn 0 {0.728*vdd - 0.1}
vlow low 0 0

* clock path, wired as in rx_lane
xclkin ck_i ck_q ck_ib ck_qb ph_i ph_q ph_ib ph_qb vdd 0 clkin
xpid ph_i ph_q ph_ib ph_qb wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
+ wd16 wd17 wd18 wd19 wd20 wd21 wd22 wd23 wd24 wd25 wd26 wd27 wd28 wd29 wd30 wd31
+ qd_i qd_q qd_ib qd_qb ib_pi_d pid pidb vdd 0 pi
xpim ph_i ph_q ph_ib ph_qb wm0 wm1 wm2 wm3 wm4 wm5 wm6 wm7 wm8 wm9 wm10 wm11 wm12 wm13 wm14 wm15
+ wm16 wm17 wm18 wm19 wm20 wm21 wm22 wm23 wm24 wm25 wm26 wm27 wm28 wm29 wm30 wm31
+ qm_i qm_q qm_ib qm_qb ib_pi_m pim pimb vdd 0 pi
xcbd pid pidb ib_cb_d ck_d ck_d_b vdd 0 clkbuf
xcbm pim pimb ib_cb_m ck_m ck_m_b vdd 0 clkbuf
xdiv ck_d ck250 ck62 vdd 0 divider

* clock loads, wired as in rx_lane
xdac low low low low low low low low low low low low low low ib_dac tap tan tbp tbn vdd 0 thr_dac
xsd0 sp sn vcm vcm ck_d low low low low low low qd0 qd0b vdd 0 slicer
xsd1 sp sn vcm vcm ck_d_b low low low low low low qd1 qd1b vdd 0 slicer
xse1 sp sn tap tan ck_d_b low low low low low low qe1 qe1b vdd 0 slicer
xse0 sp sn tbp tbn ck_m low low low low low low qe0 qe0b vdd 0 slicer
xdmd0 qd0 ck_d ck250 data0 data2 data4 data6 vdd 0 demux
xdmd1 qd1 ck_d_b ck250 data1 data3 data5 data7 vdd 0 demux
xdme0 qe0 ck_d ck250 err0 err2 err4 err6 vdd 0 demux
xdme1 qe1 ck_d_b ck250 err1 err3 err5 err7 vdd 0 demux
cw_ck_d ck_d 0 20f        $ est. wire: 100 um, as in rx_lane
cw_ck_d_b ck_d_b 0 20f    $ est. wire: 100 um, as in rx_lane
cw_ck_m ck_m 0 10f        $ est. wire: 50 um, as in rx_lane
cw_ck250 ck250 0 20f      $ est. wire: to four demuxes and the logic, as in rx_lane

* bias and supply
xbias ibias_in ib_ctle1 ib_ctle2 ib_vga ib_dac ib_pi_d ib_pi_m ib_cb_d ib_cb_m vcm vdd 0 bias
xdecap vdd 0 decap
