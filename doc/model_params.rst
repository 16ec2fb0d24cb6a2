Model parameters from the block decks
=====================================

The bit-by-bit model takes its front end, slicers, threshold DAC and clock path from transistor
simulations of the real blocks at the same corner, in the same run. ``benches/model_params.sh``
writes small decks from ``benches/model`` into its run folder, runs them two at a time on the
corner's models and netlists, and writes ``model_params.txt`` beside them in the format that the
interface between lane, logic and model defines. It exits non-zero when a deck fails, when a
measurement is missing, or when the file does not pass its own reader.

How each parameter is measured
------------------------------

.. list-table::
   :header-rows: 1

   * - Parameters
     - Deck
     - Method
   * - ``fe_freq_hz``, ``fe_code``
     - ``front_end.sp``
     - rx_term, ctle1, ctle2 and the VGA at gain 0 with the bias block, the lane's wire
       estimates and four slicer inputs (two clocked high, two low); AC from a 50 ohm
       differential source through the board coupling, 73 points from 10 MHz to 10 GHz,
       slicer input over the pads of a reference branch (the same source, line resistance and
       coupling into an ideal 50 ohm a side), which is the voltage the model's channel gives
   * - ``vga_gain_db``
     - ``front_end.sp``
     - VGA output over VGA input at 100 MHz, relative to gain 0
   * - ``stage_dc``
     - ``stage_dc.sp``, ``vga_dc.sp``
     - each stage driven around its own input common mode (vcm, ctle1's output common mode at
       code 0 from the front end's operating point, ctle2's output at code 0) and loaded by its
       next stage; 49 points from -0.6 to +0.6 V on a 48 us ramp, up and down in turn, the
       codes in Gray order with 10 ns edges and Gear integration, which agrees with a DC sweep
       within 0.2 mV
   * - ``slicer_offset_mv``, ``slicer_trim_step_mv``
     - ``slicer.sp``
     - bisection of the input at which the second decision flips, on ck_d from the lane's
       clock buffer and at the VGA's output common mode; the offset is minus the mean trip
       after a 0 and after a 1, the step half the trip difference between trim codes -1 and +1
   * - ``thr_dac_mv``
     - ``thr_dac.sp``, ``slicer.sp``
     - the DAC's differential output at all 128 codes, times the slicer's trip at code +32's
       output over that output
   * - ``slicer_noise_mv_rms``
     - ``front_end_noise.sp``, ``slicer.sp``
     - the front end's output noise from 1 MHz to 20 GHz, worst of codes 0, 5, 10 and 15, with
       the slicer's own 4 k T gamma / G (gamma = 1), G being the input pair's gm integrated
       from the clock edge until the drains fall by the latch nfets' threshold
   * - ``pi_phase_ps``, ``half_rate_spacing_ps``
     - ``clock_path.sp``, ``clock_offset.sp``, ``clock_offset_est.sp``
     - clkin, the data PI and its clock buffer with the bias block; all 128 codes in one
       transient in which the deck moves the code while the clocks run, two codes a period
       after 9 ns at code 0 (the PI's bias held at its operating point for the first 5 ns),
       each code set 20 ps after the previous code's edge and timed on the next rise of ck_d or
       ck_d_b, the fifth at each phase swap, with capacitor estimates as the clock loads (both
       clocks on ck_d_b's estimate during the sweep, so the two halves mirror); the monitor PI as a 30 fF estimate checked
       against the data PI's input charge; every edge corrected by the lane loads' offset (see
       below); edges found on a cubic through the waveform
   * - ``clock_delay_ps``
     - ``clock_path.sp``, ``clock_offset.sp``, ``clock_offset_est.sp``
     - ck_d's rise at code 0 (the cycle before the sweep), corrected by the offset at code 0,
       after the latest rise of ck_i, both at the pins and at half the rail; ck_i is driven as
       in the lane bench, from 0 V with its 50 % point at 25 ps, through 50 ohm. The deck's
       source has pulse corners where the lane's has rounded ones, which leaves the pin's 50 %
       crossing within a fraction of a picosecond. The bench also prints that crossing
       (``ck_i_rise_ps``) for the model's clock frame
   * - ``supply_push_ps_per_mv``
     - ``clock_path.sp``
     - ck_d at code 0 before and 3.5 ns after a 50 mV step of the clock path's rail, on the
       estimated loads and without a correction
   * - ``supply_offset_mv_per_mv``
     - ``front_end.sp``
     - largest differential slicer input per volt of supply, AC from 1 MHz to 3 GHz at codes 0
       and 15
   * - ``supply_ripple_mvpp``
     - ``supply_ripple.sp``
     - the package, the decap and the neighbours' current pulses, with the front end's and the
       data clock path's current as a constant load; the clock path's current is the sweep's
       plus the difference between the two offset decks

Clock path loads
----------------

The lane's three slicers, its divider and its four demuxes on ck_d and ck_d_b more than double
the cost of the clock deck's transient, and the sweep needs about 160 ns of it. The sweep
therefore runs with capacitors in their place (``clock_estimates.spice``): 66 fF for each slicer
clock pin, which is the slicer's rising-edge charge at tt, and 10 fF for each demux and divider
pin. These estimates put ck_d 8.7 ps late at tt_27C_1v80, 10.6 ps at ss_105C_1v71 and 7.2 ps at
ff_n40C_1v89.

Two short decks measure that error. ``clock_offset.sp`` carries the lane's own blocks
(``clock_loads.spice``, slicer inputs held 20 mV apart) and ``clock_offset_est.sp`` the estimates,
with the same clock path (``clock_core.spice``) and the same 5.4 ns schedule: code 0 from the
operating point for 2 ns, then codes 40, 72 and 104 from 2.0, 2.95 and 4.1 ns. Neither deck waits for the
PI's bias, which drifts by about 8 ps over the sweep's 20 ns of settling, because the difference
between the two decks settles within one edge (within 0.01 ps from the second edge on, over 20 ns
at tt in trial runs in ``/work/runs/clockdeck/exp``). For each code the edge is the estimate deck's
last ck_d rise before the next change and at least 450 ps after its own, paired with the lane
deck's nearest rise. The offset is the lane deck's rise minus the estimate deck's. It is
interpolated linearly between the four codes around the circle and added to every edge of the sweep
before the phases and the clock delay are taken. The ck_d_b offset at code 0 corrects the half-rate
spacing in the same way. The bench prints the offset at code 0 (``clock_load_offset_ps``) and its
spread over the four codes (``clock_load_offset_spread_ps``). An offset beyond 50 ps stops the
bench.

The offset varied by 0.10, 0.30 and 0.09 ps over the four codes at tt, ss and ff (0.15 ps over
six codes held 2 ns each in a trial at tt), so the interpolation matters little at present. The
supply push comes from the sweep alone and reads 4 to 6 % stronger on the estimates than on the
lane's loads.

Against the earlier deck, which swept all codes with the lane's blocks as loads, the corrected
sweep gives these differences (transistors, schematic netlists; new runs
``signoff sim signoff/rx.toml model_params --corner C`` in ``/work/runs/clockdeck/new_tt``,
``new_ss_105C_1v71`` and ``new_ff_n40C_1v89``; tt compared with ``/work/runs/lead/mp_tt`` and ss
and ff with the CI run on tree 0cd3aa2, whose clock path is the same, and the earlier deck on this
tree's ss inputs gave the same ss clock figures as that run):

.. list-table::
   :header-rows: 1

   * - Largest difference
     - tt_27C_1v80
     - ss_105C_1v71
     - ff_n40C_1v89
   * - ``pi_phase_ps``, any code
     - 0.13 ps
     - 0.23 ps
     - 0.29 ps
   * - ``clock_delay_ps``
     - 0.00 ps
     - 0.02 ps
     - 0.14 ps
   * - ``half_rate_spacing_ps``
     - 0.02 ps
     - 0.16 ps
     - 0.05 ps
   * - ``supply_push_ps_per_mv``
     - -0.239 against -0.228
     - -0.280 against -0.265
     - -0.211 against -0.203

A slicer decides on its input plus its offset, plus the trim code times the step, minus the
threshold, all referred to its input. The four slicers share one offset, because at nominal they
differ only in their threshold pair's common mode, which moved the trip by less than the 0.08 mV
resolution at tt.

Taking the response from the reference branch rather than from the real pads puts the
receiver's input loading into ``fe_code``. At ss_105C_1v71 with the extracted first stage it
raised code 10 by 0.65 dB (the termination reads about 58 Ω a side there) and added 8.7 ps of
group delay at 100 MHz, 10.0 ps at 1 GHz and 10.1 ps at 3 GHz (transistors, lane run
``/work/runs/mdelay/lane_ss_attempt1`` against ``/work/runs/lead/ext/lane_ss_105C_1v71`` before the
change).

Figures
-------

Transistors (schematic netlists), ``signoff sim signoff/rx.toml model_params --corner C``. The
front-end gain and boost rows were measured from the real pads, before the reference branch; on
the extracted first stage at ss_105C_1v71 the DC gain at code 0 now reads 15.57 dB against
14.92 dB before (lane runs, transistors). The four rows of the clock path marked "enable rail" come
from the CI run of tree c7e8c71, whose PI takes its enable pfets' gates to a rail a fixed depth
below vdd; the PI DNL is taken from the model's phase table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - ss_105C_1v71
     - ff_n40C_1v89
   * - front-end DC gain at code 0
     - 18.40 dB
     - 16.74 dB
     - 18.97 dB
   * - front-end boost at code 15, 1 GHz over 10 MHz
     - 13.45 dB
     - 15.20 dB
     - 10.63 dB
   * - VGA range, gain 6 over gain 0
     - 2.96 dB
     - 3.05 dB
     - 2.87 dB
   * - noise at the slicer input, front end and slicer
     - 1.67 mV
     - 1.65 mV
     - 1.57 mV
   * - untrimmed slicer offset
     - -1.29 mV
     - -1.84 mV
     - -0.74 mV
   * - trim step
     - 3.05 mV
     - 3.09 mV
     - 2.07 mV
   * - threshold step at the slicer input
     - 6.80 mV
     - 8.18 mV
     - 4.99 mV
   * - PI DNL (the clock path with its enable rail, below)
     - 1.23 LSB
     - 0.73 LSB
     - 2.07 LSB
   * - clock delay, ck_i to ck_d at code 0 (lane bench runs, enable rail)
     - 403.5 ps
     - 465.0 ps
     - 351.5 ps
   * - half-rate spacing (enable rail)
     - 511.4 ps
     - 512.9 ps
     - 509.8 ps
   * - supply push (enable rail)
     - -0.216 ps/mV
     - -0.255 ps/mV
     - -0.185 ps/mV
   * - supply ripple
     - 42.1 mVpp
     - 33.5 mVpp
     - 55.6 mVpp
   * - CPU time of all decks
     - 337 s
     - 323 s
     - 327 s

Since tree c468923 the deck times two codes a period, one on each half of the interpolator, and
sets each code 20 ps after the edge before it, so every code comes about 480 ps ahead of the edge
it forms whatever the interpolator's step. Holding the bias for the first 5 ns cuts the warm-up
from 20 to 9 ns. Run one after the other on two cores (``signoff sim signoff/rx.toml model
--corner C``, folders ``/work/runs/decks/bench/f_C``), the clock deck took 126.8, 138.8 and
123.5 CPU s at tt, ss and ff instead of 288.7, 263.7 and 276.9 in the CI run of tree 1bca030, and
all decks 251.7, 287.2 and 284.1 s instead of 424.0, 400.8 and 460.5. The table lies within 0.3 ps
of the earlier sweep's at tt and ff and within 0.82 ps at ss. Codes held for 3 ns show that both
sweeps time an edge that has not quite settled, and at ss the new table lies nearer the settled
edges (up to 1.23 ps from them, against 1.98 ps). The earlier deck's text follows.

The clock sweep took most of each corner's total, because its 128 codes and 20 ns of
settling need about 160 ns of a 15 ps-step transient of the PI. With the lane's slicers, divider
and demuxes on its outputs for the whole sweep it took 440 CPU s at ss_105C_1v71 and 474 s at
tt_27C_1v80 (extracted first stage, lane runs ``/work/runs/mdelay/lane_ss`` and ``lane_tt``). Those
runs give a clock delay of 426.2 ps at ss and 361.1 ps at tt, 10.6 and 8.8 ps below the table,
which predates the lane's loads. CPU times on this machine rise by up to 75 % when other jobs share
it (the same sweep at tt took 115 s in ``/work/runs/clockdeck/exp`` and 202 s in the bench run), so
we ran the earlier deck and the three new ones side by side on the same inputs (transistors,
schematic netlists, folders ``/work/runs/clockdeck/same_C_old`` and ``same_C_new``; at ss the new
decks are those of the model bench run in ``model_ss_broken_edit``, which stopped after its decks
because its script was edited while it ran):

.. list-table::
   :header-rows: 1

   * - CPU time
     - tt_27C_1v80
     - ss_105C_1v71
     - ff_n40C_1v89
   * - earlier deck, lane loads over the whole sweep
     - 499 s
     - 459 s
     - 469 s
   * - sweep on estimates, lane-load and estimate offset decks
     - 165 s (129, 27, 9.5)
     - 189 s (159, 25, 4.9)
     - 189 s (135, 41, 13)

With the other decks of the same runs, that makes the block decks' total 55, 49 and 46 % lower at
tt, ss and ff. The single-bench runs above printed a ``cpu_s_total`` of 350, 347 and 373 s at tt,
ss and ff, the three clock decks taking 246, 229 and 227 s of it, and the model bench at ss printed
262 s (``signoff sim signoff/rx.toml model --corner ss_105C_1v71 --out
/work/runs/clockdeck/model_ss``). On the model that run gives 0.525 UIpp of jitter tolerance
(0.700, 0.600 and 0.525 UIpp on 4, 9 and 14 dB) with CTLE code 11 and data PI code 104 from
training. The same model on a parameter file whose clock lines come from the earlier deck on this
tree gives 0.525 UIpp as well (0.625, 0.600 and 0.525) but trains to CTLE code 10 and PI code 106,
so the training's picks move with clock parameters that differ by 0.2 ps
(``/work/runs/clockdeck/model_check``).

Three decks were later made cheaper without touching a netlist or a load. ``stage_dc.sp`` drives
ctle2 around ctle1's output common mode from the front end's operating point, where it used to keep
a second ctle1 at zero input for that voltage alone. Its input ramp rested 2 us at -0.6 V after a
code change and returned in 2 us instead of 1 ns, because every corner of the input restarts the
time step, and it runs with device bypass. Since tree 359352a the ramp goes up and down in turn,
so the return is gone, and the codes change one line at a time in Gray order, with Gear
integration. At ff_n40C_1v89 the code changes had taken most of the deck's Newton iterations
(10,313 against 4,823 at tt); they now take 7,281, and the deck costs 39.2 instead of 46.2 CPU s
run side by side with the earlier one (``/work/runs/decks2/sbs``), with the curves within 0.34 mV. ``vga_dc.sp`` uses the same ramp. ``front_end.sp`` keeps
only the seven vectors it reads, since looking them up among all of the front end's nodes had
taken half of its CPU time. Run side by side at tt (``/work/runs/params/sidebyside_tt``), the three
decks cost 42 CPU s instead of 88. The DC curves moved by at most 0.42 mV and no other parameter
moved. The clock decks keep their pulse bench clocks: the lane's smooth clocks saved a quarter of
the sweep's time points at tt, but at ff_n40C_1v89 they left the clock edges under-resolved at a
15 ps step and gave 0.450 instead of 0.575 UIpp of jitter tolerance (failure notes, Block decks
over their share).
