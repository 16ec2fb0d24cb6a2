* clock path of the model's clock decks: bench clocks, clock receivers and the data PI with its buffer
* ck_i is timed at its pin, behind the source's 50 ohm, as in the lane bench.
* The decks set vdd's waveform, so a supply step moves only the clock path.

* Pulse sources, although each of their corners cuts the time step. The lane's
* smooth clocks saved a quarter of the sweep's time points at tt, but with a
* 15 ps step they moved ff_n40C_1v89's load offset by 0.7 ps and its PI table
* by up to 2.7 ps, because the clock edges were no longer resolved.
xclocks ck_i ck_q ck_ib ck_qb clock_source
xsource ibias_in bias_source
xbias ibias_in ib_ctle1 ib_ctle2 ib_vga ib_dac ib_pi_d ib_pi_m ib_cb_d ib_cb_m vcm vdd_bias 0 bias

* clock receivers with both interpolators' inputs
* The monitor PI is a fixed load on the phases, here a capacitor on each. The
* sweep checks it against the charge that the data PI's same input draws on a
* rising edge. Dropping the monitor PI halves the run time.
xclkin ck_i ck_q ck_ib ck_qb ph_i ph_q ph_ib ph_qb vdd 0 clkin
vmeter_i ph_i pin_i 0
cmonitor_i ph_i 0 {monitor_f}
cmonitor_q ph_q 0 {monitor_f}
cmonitor_ib ph_ib 0 {monitor_f}
cmonitor_qb ph_qb 0 {monitor_f}
.param monitor_f=30f    $ est. monitor PI input, 32 um of shaping gates

* data PI and its buffer
xpid pin_i ph_q ph_ib ph_qb
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
+ wd16 wd17 wd18 wd19 wd20 wd21 wd22 wd23 wd24 wd25 wd26 wd27 wd28 wd29 wd30 wd31
+ qd_i qd_q qd_ib qd_qb ib_pi_d pid pidb vdd 0 pi
xcbd pid pidb ib_cb_d ck_d ck_d_b vdd 0 clkbuf
cw_ck_d ck_d 0 20f
cw_ck_d_b ck_d_b 0 20f

* A 15 ps step limit with reltol 3e-3 moves codes 8, 16 and 24 by 0.3 ps or
* less from runs that hold each code for 12 ns with a 10 ps limit and the
* default tolerance. A 20 ps limit moved them by up to 1 ps. Device bypass
* (bypass=1) saved 5 % and moved the PI table by up to 0.9 ps and the clock
* delay by 1.4 ps.
.options klu reltol=3e-3
