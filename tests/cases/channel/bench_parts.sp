bench parts with known answers
.param vdd=1.8
.include benches/parts/far_end.spice
.include benches/parts/ac_couple.spice
.include benches/parts/package.spice
.include benches/parts/clocks.spice

* far end into a matched load, +-0.4 V per side open circuit
vsrc_p src_p 0 pwl(0 -0.4 1n -0.4 1.06n 0.4)
vsrc_n src_n 0 pwl(0 0.4 1n 0.4 1.06n -0.4)
xfar src_p src_n far_p far_n far_end
xload far_p far_n aggressor_load

* clocks shifted by 100 ps, lightly loaded
xclocks ck_i ck_q ck_ib ck_qb clock_source delay=100p
rl_i ck_i 0 1meg
rl_q ck_q 0 1meg
rl_ib ck_ib 0 1meg
rl_qb ck_qb 0 1meg

* the same clocks without breakpoints
xsmooth sm_i sm_q sm_ib sm_qb smooth_clock_source delay=100p
rs_i sm_i 0 1meg
rs_q sm_q 0 1meg
rs_ib sm_ib 0 1meg
rs_qb sm_qb 0 1meg

* bias into 10 kohm, and a second one left open
xbias ibias_load bias_source
rbias ibias_load 0 10k
xbias_open ibias_open bias_source

* package with 10 mA of lane current
vboard vdd_board 0 1.8
xpackage vdd_board 0 vdd_die vss_die package
iload vdd_die vss_die 10m

* AC coupling between 50 ohm ends
vac ac_src 0 dc 0 ac 1
rac_src ac_src ac_in_p 50
xcouple ac_in_p 0 ac_out_p ac_null ac_couple
rac_load ac_out_p 0 50
rac_null ac_null 0 50

.control
set num_threads=1
op
echo "parts.bias_load_v = $&v(ibias_load)"
echo "parts.bias_open_v = $&v(ibias_open)"
let rail = v(vdd_die) - v(vss_die)
echo "parts.package_rail_v = $&rail"
tran 1p 3n
let swing = v(far_p) - v(far_n)
meas tran far_before find swing at=0.9n
meas tran far_after find swing at=2.5n
meas tran ck_i_rise when v(ck_i)=0.9 rise=1
meas tran ck_q_rise when v(ck_q)=0.9 rise=1
meas tran ck_ib_rise when v(ck_ib)=0.9 rise=1
meas tran ck_qb_rise when v(ck_qb)=0.9 rise=1
echo "parts.far_before_v = $&far_before"
echo "parts.far_after_v = $&far_after"
echo "parts.ck_i_rise_s = $&ck_i_rise"
echo "parts.ck_q_rise_s = $&ck_q_rise"
echo "parts.ck_ib_rise_s = $&ck_ib_rise"
echo "parts.ck_qb_rise_s = $&ck_qb_rise"
meas tran sm_i_rise when v(sm_i)=0.9 rise=1
meas tran sm_q_rise when v(sm_q)=0.9 rise=1
meas tran sm_ib_rise when v(sm_ib)=0.9 rise=1
meas tran sm_qb_rise when v(sm_qb)=0.9 rise=1
meas tran sm_i_fall when v(sm_i)=0.9 fall=1
meas tran sm_i_low when v(sm_i)=0.18 rise=2
meas tran sm_i_high when v(sm_i)=1.62 rise=2
meas tran sm_i_top find v(sm_i) at=1.4n
meas tran sm_i_bottom find v(sm_i) at=1.9n
echo "parts.smooth_i_rise_s = $&sm_i_rise"
echo "parts.smooth_q_rise_s = $&sm_q_rise"
echo "parts.smooth_ib_rise_s = $&sm_ib_rise"
echo "parts.smooth_qb_rise_s = $&sm_qb_rise"
echo "parts.smooth_i_fall_s = $&sm_i_fall"
echo "parts.smooth_i_10pct_s = $&sm_i_low"
echo "parts.smooth_i_90pct_s = $&sm_i_high"
echo "parts.smooth_i_top_v = $&sm_i_top"
echo "parts.smooth_i_bottom_v = $&sm_i_bottom"
ac lin 1 1e9 1e9
let gain_1g = db(v(ac_out_p) / 0.5)
echo "parts.couple_1ghz_db = $&gain_1g"
ac lin 1 1e3 1e3
let gain_1k = db(v(ac_out_p) / 0.5)
echo "parts.couple_1khz_db = $&gain_1k"
quit 0
.endc
.end
