Tristeq receiver lane datasheet
===============================

Tristeq receives a 2 Gb/s NRZ lane on SKY130 at 1.8 V ±5 % from −40 to 105 °C. The lane is
terminated on chip, equalised by two source-degenerated CTLE stages and a flat VGA, sampled at
half rate by two data slicers and two error slicers, and handed to the logic as 8 data and 8
error bits at 250 MHz. Figures come from transistor simulation with junction areas, each with the
command that made it. The first CTLE stage is drawn, and every run that includes it simulates its
extracted netlist (capacitance only) unless a figure says schematic; the other blocks are
schematics with marked wire estimates. Figures from the bit-by-bit model say so.

Lane ports
----------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - pad_p, pad_n
     - in
     - AC-coupled line from the board, terminated 2×50 Ω to vcm (1.25 V at 1.8 V)
   * - ck_i, ck_q, ck_ib, ck_qb
     - in
     - quadrature 1 GHz clocks, CMOS levels
   * - ibias_in
     - in
     - 50 µA reference current
   * - ctle0..ctle3
     - in
     - CTLE code, both stages and all four arrays; 15 gives the most boost
   * - mute
     - in
     - steers CTLE1's tail to the calibration pair for the offset trim
   * - gain0..gain2
     - in
     - VGA gain, 0 to 6 in 0.5 dB steps
   * - tha0..tha6, thb0..thb6
     - in
     - threshold DAC channels A (error slicer 1) and B (monitor), two's complement
   * - trd0_*, trd1_*, tre0_*, tre1_*
     - in
     - 6-bit offset trims of data slicers 0 and 1, the monitor and error slicer 1, two's
       complement, bit 5 the sign
   * - wd0..wd31, qd_i, qd_q, qd_ib, qd_qb
     - in
     - data PI: thermometer weights and the four phase enables (one of I/Ib and one of Q/Qb high)
   * - wm0..wm31, qm_i, qm_q, qm_ib, qm_qb
     - in
     - monitor PI, the same encoding
   * - data0..data7
     - out
     - data bits, launched on falling ck250, data0 the earliest
   * - err0..err7
     - out
     - monitor bits on even positions, error slicer 1 on odd positions
   * - ck250, ck62
     - out
     - word clocks, ck_d divided by 4 and by 16
   * - vdd, vss
     - supply
     - 1.8 V ±5 %

PI codes
--------

A code c from 0 to 127 moves the sampling edge by c/128 of the 1 GHz period. Its quadrant is c/32
and its step c mod 32. Quadrant 0 mixes I and Q with weight equal to the step, quadrant 1 Ib and Q
with weight 32 minus the step, quadrant 2 Ib and Qb with the step, and quadrant 3 I and Qb with 32
minus the step. The weight is the number of thermometer lines high, and unit k takes the Q-side
phase when line k is high. An enable only changes where its phase carries no weight, so a code step
changes one wire and no skew between wires can split an edge.

Lane
----

The transistor lane carries PRBS7 from the far end through the 14 dB channel with its aggressor,
the board coupling and the package, with the neighbouring lanes' current on, to data8. The lane
bench first measures the corner's block parameters, trains rx_logic on the bit-by-bit model over
the same channel (PRBS31), and then runs the transistor lane at the codes the logic found over
a 24-bit preamble, 127 compared bits and a 32-bit tail, 183 bits (runs of tree 7835f4f and
earlier had a 36-bit tail, 187 bits). The tail holds the lane's latency of 23 to 25 bits. The
model is then run on the lane's own bits, codes and ck_i edge with its random terms off, and its
eye is set beside the transistors' own. The ck_i edge and the ck_d delay that the model takes are
the means over 20 clock periods of the run, because at a 20 ps step a single ck_i rise can read
3 ps off.

The transient runs the trapezoidal rule with trtol=12, reltol=3e-3, abstol=1e-10, vntol=1e-5
and a 20 ps step limit, and the corner's operating point starts from nodesets on the lane's own
nodes taken from its 27 °C solution. Against the default tolerances these moved the eye height by
at most 0.22 mV and the sampling margin by at most 0.56 ps at the three corners, and took 17 to
23 % fewer Newton iterations (failure notes, The ff lane over its share, second round). Below 0 °C the
step limit is 12.5 ps: at ff and −40 °C the divider, demux and slicer latches regenerate within a
few ps, and a 20 ps step across them often found no solution, which cost a third of the Newton
iterations there. With 12.5 ps the ff transient failed at one step instead of 138 and took 19 %
fewer iterations, and its eye height and sampling margin moved by 0.05 mV and 0.15 ps (failure
notes, The ff lane over its share, third round).

Transistors with the first CTLE stage extracted, and the model, trained codes (``signoff sim
signoff/rx.toml lane --corner C`` in the ``.ci/run`` of tree 1bca030 on 6 cores):

.. list-table::
   :header-rows: 1

   * - Corner
     - Trained codes
     - Errors
     - Eye height (model)
     - Sampling margin (model)
     - Phase error
     - Energy
     - CPU
   * - tt_27C_1v80
     - CTLE 12, VGA 0, thr_a 20, thr_b 0, trims 0, PI 105
     - 0 of 127
     - 254.13 mV (259.81 mV, 2.24 %)
     - 174.59 ps (175.52 ps, 0.53 %)
     - +2.1 ps
     - 17.77 pJ/bit (19.75 mA)
     - 1,051 s
   * - ss_105C_1v71
     - CTLE 10, VGA 0, thr_a 14, thr_b 0, trims +1 +1 −1 −1, PI 105
     - 0 of 127
     - 242.93 mV (248.07 mV, 2.12 %)
     - 166.54 ps (181.42 ps, 8.93 %)
     - −5.5 ps
     - 14.50 pJ/bit (16.96 mA)
     - 972 s
   * - ff_n40C_1v89
     - CTLE 14, VGA 0, thr_a 27, thr_b 0, trims 0, PI 106
     - 0 of 127
     - 260.56 mV (268.61 mV, 3.09 %)
     - 189.78 ps (185.38 ps, 2.32 %)
     - +2.6 ps
     - 22.05 pJ/bit (23.33 mA)
     - 1,502 s

The CDR votes from the monitor at the crossing (see Lane logic). The phase error is where the
transistor lane samples in its eye less where the model samples in its own, negative when the
transistors sample earlier. At ss the eye itself lies later in the transistors,
because the limiting stages delay crossings that follow long runs of equal bits by up to 12 ps,
which the model's linear response and single static compression cannot express (failure notes,
Model's eye position). Two errors in the model's block decks were found that way and fixed: the
front-end response now excludes the receiver's loading of the line, which the channel does not
carry either, and the clock path is timed with the lane's slicers, divider and demuxes instead of
capacitor estimates alone. Before them the extracted lane read 21.59 % at ss and 13.49 % at tt.
The CPU column adds the block parameters (418 s at tt, 360 s at ss, 455 s at ff), training, the
operating point at 27 °C that seeds the corner's own (31 to 38 s), the transistor lane (595,
576 and 1,006 s) and the model's comparison. The run shared the machine's 8 cores with a second
CI run, which raises CPU times. In the CI run of tree 7835f4f, with the earlier decks and lane
settings and a 36-bit tail, the same corners took 849, 771 and 1,329 s with 0 errors, eye heights
of 254.35, 242.97 and 260.37 mV and sampling margins of 174.41, 166.14 and 190.34 ps.

Transistors, the first lane's CTLE arrays and the hand-chosen codes of ``codes/lane_codes.txt``
(CTLE 15, PI 32), from ``signoff run signoff/rx.toml``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Errors
     - Eye height
     - Sampling margin
     - Supply current
     - Energy
   * - tt_27C_1v80
     - 0 of 127
     - 240.6 mV
     - 202.3 ps
     - 18.4 mA
     - 16.60 pJ/bit
   * - ss_105C_1v71
     - 0 of 127
     - 219.1 mV
     - 162.8 ps
     - 16.2 mA
     - 13.87 pJ/bit
   * - ff_n40C_1v89
     - 0 of 127
     - 252.7 mV
     - 186.3 ps
     - 21.2 mA
     - 20.03 pJ/bit

.. image:: plots/lane_eye.png

Model views
-----------

The bit-by-bit model (Bit-by-bit link model, below) stands in for the transistor lane wherever a
run needs more bits than a transient can carry. This section sets its eye beside the transistor
lane's, shows how it moves with the supply and gives the long error-rate runs. Every figure here
names its run, and every error rate from the model is an estimate with the random terms stated.

Eye scans against transistor eyes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``tristeq_model --eye-scan-out`` runs the logic's own eye scan (Lane logic, Eye scan) through the
registers. The override registers hold the CTLE code, threshold A, the four trims and the data PI
code of a codes file, and the scan drives threshold B and the monitor PI offset over its grid. We
scan every code, offsets −32 to +32 and thresholds −64 to +63 (8,320 points), and each point
counts the monitor's disagreements with data slicer 0 over 32 words, which is 512 samples and
every bit of the PRBS7 period about four times. The far end sends PRBS7 from seed 0x7f with its
aggressor, in the lane bench's clock frame (the run's own ck_i edge, smooth far-end edges), with
random jitter and noise off as in the transistor transient and the neighbouring lanes' ripple on
as in the lane bench. The open eye is the region where no sample disagrees. Its height at offset 0
and its width at threshold 0 are taken halfway between the last open point and the first one that
counts, so they are good to half a threshold step (about 3.5 mV) and half a PI step, which is 6 to
10 ps near ±250 ps.

``plots/model_eyes.sh`` takes lane runs as arguments, scans each at that run's codes, block
parameters and clock frame, and draws the scan under the run's transistor eye. ``make plots`` runs
it on ``LANE_RUNS`` (by default ``build/signoff/rx/spec/lane``). The figures and the plot below
come from the lane runs of the CI run on tree 7835f4f (transistors with the first CTLE stage
extracted, ``signoff sim signoff/rx.toml lane --corner C`` under ``signoff run``), scanned by
``plots/model_eyes.sh`` on those run folders. The transistor lane simulates 187 bits and
compares 127 of them. The fourth column is the lane bench's own model run on those 187 bits at the
same codes and phase.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes
     - Transistors, extracted: eye height, sampling margin (187 bits)
     - Model at the lane's bits: eye height, sampling margin (187 bits)
     - Model eye scan: eye height, left / right margin (bits simulated)
   * - tt_27C_1v80
     - CTLE 12, PI 105
     - 254.35 mV, 174.41 ps
     - 259.81 mV, 175.69 ps
     - 263.27 mV, 173.28 / 247.11 ps (10,909,856)
   * - ss_105C_1v71
     - CTLE 10, PI 105
     - 242.97 mV, 166.14 ps
     - 248.07 mV, 180.08 ps
     - 242.42 mV, 177.66 / 239.63 ps (10,909,856)
   * - ff_n40C_1v89
     - CTLE 14, PI 106
     - 260.37 mV, 190.34 ps
     - 268.61 mV, 185.41 ps
     - 268.70 mV, 185.11 / 248.65 ps (10,909,824)

The scan's eye heights lie 0.2 % below (ss) to 3.5 % above (tt) the transistors' and within
5.7 mV of the model's eye at the lane's bits. Its sampling margins, always the left side, are
0.6 % and 2.7 % below the transistors' at tt and ff and 6.9 % above at ss. They lie 0.3 to 2.4 ps
inside the model's own eye, because the scan's left edge falls between two PI codes 12 to 20 ps
apart there, and because in the continuous PRBS7 every bit follows its own pattern, where the
lane's first compared bits follow the preamble. At ss the transistors cross about 10 ps later
after long runs of equal bits than the model can (failure notes, Model's eye position), which is
why their left margin lies 11.5 ps inside the scan's there. Each scan takes about 4 CPU seconds.

.. image:: plots/model_eyes.png

Supply sensitivity
~~~~~~~~~~~~~~~~~~

The block decks were run at 1.71 and 1.89 V at tt and 27 °C (``signoff sim signoff/rx.toml
model --corner tt_27C_1v80 --at vdd=1.71,1.89``, 1,100 CPU seconds for both), and the 1.80 V
set is the CI lane run's. The runs at 1.71 and 1.89 V were made from this section's tree, whose
decks, benches and netlists are those of tree 0cd3aa2. At each supply rx_logic trains on the model over 14 dB in the
lane bench's frame, once with the neighbouring lanes' ripple on (42.06 mVpp at 62.5 MHz, which
pushes the edges by 0.19 to 0.28 ps/mV and offsets the slicers by 0.004 mV/mV) and once with it at
zero. A third run holds the codes trained with the ripple on and sets the ripple to zero, so that
only the ripple differs. Eye height and sampling margin are measured at the trained codes on the
lane bench's bits with the random terms off, as in the lane bench. ``make supply`` runs these
(14.9 CPU seconds) after ``make supply-params``, which runs the model bench above into
``build/supply``. The plot and table come from ``make supply`` with ``SUPPLY_RUNS``,
``LANE_RUNS`` and ``SUPPLY_LANES`` set to the runs named here.

.. list-table::
   :header-rows: 1

   * - Supply
     - Ripple on: codes, eye height, margin
     - Ripple zero, trained: codes, eye height, margin
     - Ripple zero at the ripple-on codes: eye height, margin
     - Transistors, extracted: codes, eye height, margin (187 bits)
   * - 1.71 V
     - CTLE 12, PI 103: 246.02 mV, 187.67 ps
     - CTLE 12, PI 102: 246.01 mV, 180.40 ps
     - 246.02 mV, 188.22 ps
     - CTLE 12, PI 103: 241.03 mV, 186.37 ps, 0 of 127 errors
   * - 1.80 V
     - CTLE 12, PI 106: 256.97 mV, 192.19 ps
     - CTLE 12, PI 105: 256.96 mV, 181.77 ps
     - 256.97 mV, 192.60 ps
     - CTLE 12, PI 106: 249.08 mV, 192.24 ps, 0 of 127 errors
   * - 1.89 V
     - CTLE 12, PI 107: 268.26 mV, 183.37 ps
     - CTLE 12, PI 107: 268.26 mV, 183.70 ps
     - 268.26 mV, 183.70 ps
     - not run

Each trained model row ran 2.6 million bits (training and a 32,768-word error-rate run) and each
held row 1.05 million bits. Every error-rate estimate was 0 (every decision more than 38 σ from
its threshold) for 2 ps rms of random jitter and the supply's noise of 1.55, 1.65 and 1.77 mV rms. The transistor point at 1.71 V is one lane run (``signoff sim
signoff/rx.toml lane --corner tt_27C_1v80 --at vdd=1.71``, same tree, 1,083 CPU seconds), and
the model trained there to the same codes. Its model figures at the lane's own bits are 246.01 mV
and 183.84 ps, 2.07 % and 1.36 % from the transistors.

The eye grows by 22 mV from 1.71 to 1.89 V, as the stages' gain rises, and the transistors grow by
8 mV from 1.71 to 1.80 V against 11 mV in the model. The ripple itself costs at most 0.6 ps of
margin at fixed codes and nothing of the eye height. Training with the ripple at zero settles the
CDR one PI code earlier at 1.71 and 1.80 V, which costs 7 to 10 ps of the smaller side, so the
spread between trainings is larger than the ripple's own effect. The margin does not follow the
supply monotonically for the same reason: it is the smaller side at the code where the CDR
settles.

.. image:: plots/supply_sensitivity.png

Long error-rate runs
~~~~~~~~~~~~~~~~~~~~

``make prbs31`` runs PRBS31 on the model at each CI lane run's trained codes and block
parameters, 10^8 bits a corner (``PRBS31_BITS``), with 2 ps rms of random jitter on every sampling
edge and the corner's slicer-input noise on, at 0 ppm, seed 1. The codes are held, so the CDR does
not move. A first run of 10^6 bits at tt took 1.2 to 1.4 CPU seconds, about 1 of them for the
pulse tables, so 10^8 bits take well under a CPU minute a corner and the whole count was run
(3.4 to 4.3 million bits per CPU second on a machine shared with other runs).
The target fails if any decision goes wrong or an estimate lies above 1e-12.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes
     - Bits simulated
     - Decision errors
     - Error-rate estimate
     - Random jitter, noise
     - CPU
   * - tt_27C_1v80
     - CTLE 12, PI 105
     - 100,002,048
     - 0
     - 0
     - 2.00 ps rms, 1.62 mV rms
     - 32.5 s
   * - ss_105C_1v71
     - CTLE 10, PI 105
     - 100,002,048
     - 0
     - 0
     - 2.00 ps rms, 1.58 mV rms
     - 32.1 s
   * - ff_n40C_1v89
     - CTLE 14, PI 106
     - 100,002,048
     - 0
     - 0
     - 2.00 ps rms, 1.54 mV rms
     - 32.4 s

The model counts no probability for a decision more than 38 σ from its threshold, so an estimate
of 0 says only that every decision lay that far out. The lane runs are those of the CI run on
tree 7835f4f (``make prbs31`` with ``LANE_RUNS`` set to them), and the whole target took about
97 CPU seconds on a machine shared with that CI run. On the lane runs of tree 0cd3aa2, before
the stage's comb and the VGA's new tail, the same count gave 0 errors and estimates of 0 at
every corner in 66.6 CPU seconds.

Two of the crossings of the section Crossed corners were also run on the model, by hand
(``make prbs31-crossed``, this section's tree): the model bench at ss and −40 °C (``signoff sim
signoff/rx.toml model --corner ss_105C_1v71 --at temp=-40``, 502 CPU seconds) and at ff, 105 °C
and 1.71 V (``--corner ff_n40C_1v89 --at temp=105 --at vdd=1.71``, 510 CPU seconds), each with its
own block decks, training on 14 dB and jitter tolerance, then PRBS31 as above at the codes it
trained, in the model bench's frame (ck_i at 25 ps). The eye is measured with the random terms
off, and the jitter tolerance is the estimate of the table in Training and the model.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Codes
     - Eye height, sampling margin
     - Jitter tolerance, 4 / 9 / 14 dB
     - PRBS31, 10^8 bits: decision errors, estimate
     - Random jitter, noise
   * - ss_n40C_1v71
     - CTLE 11, PI 97
     - 257.60 mV, 198.32 ps
     - 0.700 / 0.650 / 0.550 UIpp
     - 0, 0 (100,002,048 bits, 21.7 CPU s)
     - 2.00 ps rms, 1.97 mV rms
   * - ff_105C_1v71
     - CTLE 14, PI 105
     - 211.65 mV, 183.88 ps
     - 0.600 / 0.600 / 0.525 UIpp
     - 0, 0 (100,002,048 bits, 20.8 CPU s)
     - 2.00 ps rms, 1.14 mV rms

At ff, 105 °C and 1.71 V the front end's DC gain at code 0 falls to 8.6 dB, against 20.5 dB at ss
and −40 °C, and the eye is the smallest in this section, but the limiting stages still leave
it 212 mV open. The other crossings (passives skewed against the transistors, and sf and fs) were
not run on the model, because each needs the block decks at its corner, about 8 CPU minutes, and
no transistor lane ran at any crossing.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Budget
     - Result
     - Run
   * - rx_term
     - 100 Ω ±10 %, ≤ 250 fF per pad
     - 99.8 Ω (tt), 116.8 Ω (ss), 84.2 Ω (ff), missed at ss and ff; 164 to 199 fF
     - ``signoff sim signoff/rx.toml term --corner C``
   * - ctle1 + ctle2
     - ≥ 7.5 dB each at ss, −40 and 105 °C; output pole ≥ 3 GHz; 4 mA each
     - first stage extracted: cascade 17.88 / 17.33 dB at −40 / 105 °C (stage 1 9.38 /
       9.57 dB, stage 2 8.50 / 7.76 dB); delay step 13.87 ps worst (ff); stage 1 pole 2.92 GHz
       at ss at the top code on the schematic (missed); 3.2 to 5.0 mA
     - ``signoff sim signoff/rx.toml ctle_ac --corner C --at temp=T``,
       ``ctle_ac_stage --corner ss_105C_1v71 --schematic``
   * - ctle1 alone
     - ≥ 7 dB at ss, −40 and 105 °C, loaded by ctle2 and the lane's wiring
     - extracted: 9.29 / 9.47 dB at −40 / 105 °C
     - ``signoff sim signoff/ctle1.toml ctle1_ac --corner ss_105C_1v71 --at temp=T``
   * - vga
     - 0 to 3 dB in 0.5 dB steps, flat within 1 dB to 1.5 GHz, ≤ 450 mVppd, 4 mA
     - steps 0.41 to 0.59 dB, flatness ≤ 0.34 dB, 396 to 421 mVppd, 1.8 to 2.8 mA; code-0
       gain −2.2 to +1.2 dB over the corners; 172 to 191 fF input per side
     - ``signoff sim signoff/rx.toml vga_ac --corner C``
   * - slicer
     - ≤ 0.4 mW, trim ±50 mV with LSB ≤ 4 mV, trimmed offset ≤ 12 mV
     - trimmed offset 2.93 mV worst over 30 samples at each corner; 394 µW and clock to q
       248 ps at tt, 325 ps at ss; before the precharge devices were enlarged: range ≥ ±51 mV,
       step 1.7 to 4.0 mV near zero and 4.3 mV near ±50 mV at ss with 1.45 V input common mode
     - ``signoff sim signoff/rx.toml slicer_timing``, ``slicer --samples 30``
   * - thr_dac
     - ±240 mV at the slicer input, ≤ 0.5 mA
     - ±505 / ±345 / ±256 mV (tt / ss / ff), 0.23 mA, DNL ≤ 0.99 LSB
     - ``signoff sim signoff/rx.toml thr_dac --corner C``
   * - clkin, pi, clkbuf
     - clkin to slicer clock ≤ 600 ps at ss, push ≤ 15 ps, DNL ≤ 1 LSB, duty error ≤ 10 ps
     - at ss on the lane's clock loads: ck_d at code 0 493.6 ps after ck_i's source crosses half
       the rail, push 15.28 ps 50 ns after the step at code 96, the worst of the screen's three
       worst data PI codes (14.48 ps 2 ns after it, worst of ten), missed; duty error 8.6 ps; DNL
       1.24 / 0.74 / 2.10 LSB at tt / ss / ff (missed at tt and ff), every step positive;
       9.31 mA at ss from the die rail for clkin, both PIs and buffers, the divider, slicers,
       demuxes, threshold DAC and bias block (8.05 mA with tree 43d6e96's PI)
     - ``signoff sim signoff/rx.toml pi_supply --corner ss_105C_1v71``, ``pi_step`` and
       ``pi_codes --corner C``
   * - divider
     - runs from any state
     - 4.000 and 16.000 ns from four forced start states; duty 49.2 to 50.3 %
     - ``signoff sim signoff/rx.toml divider --corner C``
   * - demux
     - 1:4, launch on falling ck250
     - 0 of 128 bits wrong at tt, ss and ff; launch 350 to 692 ps after falling ck250 with the
       launch delay; on the bench's own clocks the launch flops see 13 ps of hold at ss;
       monitor retimed on ck_d with 177 ps or more of margin at ±250 ps of offset
     - ``signoff sim signoff/rx.toml demux --corner C``
   * - bias
     - ≤ 0.5 mA overhead
     - 173 to 224 µA; outputs 48.8 to 49.9 µA; vcm 0.69 vdd
     - ``signoff sim signoff/rx.toml bias_dc --corner C``
   * - decap
     - ≥ 100 pF MIM
     - 103 to 131 pF
     - ``signoff sim signoff/rx.toml decap_ac --corner C``

Drawn first CTLE stage
----------------------

The first CTLE stage and its arrays are drawn in Magic from the kit's device generators by three
scripts, ``layout/ctle1.tcl`` for the stage and ``layout/ctle1_rdeg.tcl`` and
``layout/ctle1_cdeg.tcl`` for the arrays, which ``make layout`` runs into ``build/layout``. The
stage is mirrored about a vertical axis, with the sa, in_p and out_n side on the left. From the
top down come the loads under the vdd strap, a band of two neutralising combs, the four cascode
switches, then the input pair and the calibration pair in two rows, each pair split into halves
in ABBA order with dummies on vss at the row ends, so that the trim sees the same gradients as
the data. Each resistor array sits on the axis between the columns of its own tails, so the tail
drains reach the array pins over a few microns, and the capacitor array lies between the two
resistor arrays with every MIM unit over its own switch. The control inverters sit beside the
calibration band by the code pins, the replica bias is a strip at the bottom away from the signal
path, and vdd and vss run down both sides as 3 um met4 straps. The tail current runs on 4.5 um
met3 source straps.

Each cascode switch couples its drain to its source by 7.98 fF in the extraction, most of it
between the interleaved li and met1 columns inside the device, so out_n sees mid_p and out_p
sees mid_n. When the stage is muted, the input pair's drains still carry the data of its gates
in antiphase, and that coupling alone would put the data on the outputs. The combs add the
other diagonal, out_n to mid_n on the left and out_p to mid_p on the right (7.97 fF each, met1
to met4 fingers fed by a met4 riser from the input row), so each output sees the two mid nodes
alike and the muted residual stays under half a trim LSB (``mute_residual`` below).

Inside the resistor array every leg is one row, its sa half left of the axis and its sb half
mirrored on the right, with the switch on the axis. The rows run D 3 2 3 B 3 1 3 2 B 0 2 3 1 3 B
3 2 3 D from the bottom (D a dummy on vss, B a base leg, a digit the leg's code bit), so each
bit's rows pair up about the middle and a linear gradient cancels. The capacitor array has 3
columns by 5 rows a side, with bits 3 3 2 3 3, 2 1 0 1 2 and 3 3 2 3 3 by column, so every bit is
symmetric about the middle slot, and the two base capacitors above it. It has no dummies, because
a 10 nm edge bias moves a 12 um plate by 0.17 %, far below a code step.

.. image:: plots/layout_ctle1.png

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
     - Devices matched in LVS
   * - ctle1
     - 137.0 × 349.2 um
     - 47,839 um²
     - 171, 13 ports
   * - ctle1_rdeg
     - 23.7 × 68.8 um
     - 1,632 um²
     - 47, 11 ports (its four dummies dropped)
   * - ctle1_cdeg
     - 101.2 × 97.0 um
     - 9,812 um²
     - 18, 11 ports

``signoff run signoff/ctle1.toml`` finds no error in the kit's KLayout deck or in Magic's full
rules in any of the three cells, matches each against its schematic in LVS and extracts the stage
with capacitance only. The extracted wiring adds 3,130 fF in all (``ctle1.wiring_fF``), of which
the arrays' own wiring is 166 fF and 1,116 fF. Most of the capacitance array's share is Magic's
extraction of each MIM unit, which puts about 14.5 fF between the plates beside the kit's model,
and the stage's own share is mostly on the degeneration nodes.

.. list-table::
   :header-rows: 1

   * - Nets
     - Extracted wiring capacitance, each side
   * - in_p, in_n
     - 19.3 fF, 18.1 fF
   * - mid_p, mid_n (cascode)
     - 50.7 fF, 50.9 fF, of which 8.0 fF to each output
   * - out_p, out_n
     - 37.8 fF, 37.8 fF
   * - sa, sb
     - 430.9 fF, 429.2 fF: 157 fF to vss, 216 fF to the switched bottom plates of the capacitor
       units, 22 fF to the tail gate line, 17 fF to the cascode node

Schematic (the netlists of ``spice/`` without their wire estimates) against the extracted stage,
same run settings, on transistors:

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
     - Run
   * - Stage 1 alone, top-code boost at ss, −40 / 105 °C
     - 7.84 / 8.16 dB
     - 9.16 / 9.33 dB
     - ``signoff sim signoff/ctle1.toml ctle1_ac --corner ss_105C_1v71 --at temp=T``
       (``--schematic`` for the left column)
   * - Cascade boost at ss, −40 / 105 °C
     - 16.41 / 16.01 dB
     - 17.76 / 17.19 dB
     - ``signoff sim signoff/rx.toml ctle_ac --corner ss_105C_1v71``
   * - Stage 1 in the cascade at ss, −40 / 105 °C
     - 7.92 / 8.25 dB
     - 9.26 / 9.43 dB
     - same runs
   * - Group-delay step, largest between codes, tt / ss / ff
     - 6.65 / 6.93 / 9.11 ps
     - 8.94 / 7.56 / 13.88 ps
     - ``signoff sim signoff/rx.toml ctle_ac --corner C``

The extracted degeneration nodes carry about 430 fF more than the schematic, which adds to Cs at
every code and moves the stage's zero down. That raises stage 1's top-code boost by about 1.2 dB
and costs delay-step margin, most at ff and −40 °C, where the largest step grows from 9.11 to
13.88 ps against the specification's 15 ps. The equaliser tool still takes the source node's
capacitance from the schematic stage (``stage1.source_f`` in ``eq/ctle_stage.txt``), so the arrays
were not refitted to the drawn stage.

Lane runs with each netlist of the first stage, every other block on its schematic, transistors.
Each run trains its own codes on the model of its own netlists, so the codes differ
(``signoff sim signoff/rx.toml lane --corner C``, with ``--schematic`` for the schematic stage,
both on tree 0cd3aa2, before the neutralising combs and the VGA's present tail; the present tree's
extracted lane is in the section Lane):

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic stage: codes, errors, eye, margin
     - Extracted stage: codes, errors, eye, margin
   * - tt_27C_1v80
     - CTLE 12, PI 105: 0 of 127, 251.54 mV, 180.69 ps
     - CTLE 12, PI 106: 0 of 127, 249.08 mV, 192.24 ps
   * - ss_105C_1v71
     - CTLE 11, PI 101: 0 of 127, 238.06 mV, 175.63 ps
     - CTLE 9, PI 105: 0 of 127, 240.13 mV, 151.75 ps
   * - ff_n40C_1v89
     - CTLE 15, PI 104: 0 of 127, 247.12 mV, 196.74 ps
     - CTLE 14, PI 105: 0 of 127, 258.00 mV, 181.25 ps

The extracted stage costs 23.9 ps of sampling margin at ss and 15.5 ps at ff, and the run at tt
gains 11.6 ps. Eye heights move by 11 mV or less. Energy rises by 0.08 to 0.19 pJ/bit. The model
agrees with either netlist within the specification's 20 % (sampling margin 0.13, 6.79 and
1.46 % on the schematic stage; 0.02, 10.96 and 1.57 % extracted).

Muted, the drawn stage with its combs (tree 8aaf07b) leaves 0.480 mV (tt), 0.492 mV (ss) and 0.394 mV (ff) of data at the
slicer inputs at code 15, against half a trim LSB (1.52 and 1.54 mV at tt and ss) and 0.029,
0.096 and 0.007 mV on the schematic (``signoff sim signoff/rx.toml mute_residual --corner C``,
transistors, extracted). Without the neutralising combs it left 2.05 and 2.35 mV at tt and ss,
carried by the 8 fF from each switch's drain to its source.

Crossed corners
---------------

The three locked corners pair slow transistors with high resistors and capacitors at 105 °C and
fast transistors with low ones at −40 °C. Each block bench was also run once, by hand and outside
CI, at the crossings below, which the specification's supply, temperature and process ranges
allow (``make crossed``). The first three reuse a locked corner with its passives and move only
temperature and supply; the others are corners of ``review/crossed.toml``, whose sf and fs
corners take the kit's nominal passives as its combined library does. All figures are from
transistor (schematic) runs with junction areas and marked wire estimates, made on the tree
before the first stage was drawn, and they were not rerun on the extracted stage.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Passives
     - Temperature
     - Supply
     - Configuration and options
   * - ss_n40C_1v71
     - ss
     - high
     - −40 °C
     - 1.71 V
     - ``signoff/rx.toml --corner ss_105C_1v71 --at temp=-40``
   * - ss_n40C_1v89
     - ss
     - high
     - −40 °C
     - 1.89 V
     - ``signoff/rx.toml --corner ss_105C_1v71 --at temp=-40 --at vdd=1.89``
   * - ff_105C_1v71
     - ff
     - low
     - 105 °C
     - 1.71 V
     - ``signoff/rx.toml --corner ff_n40C_1v89 --at temp=105 --at vdd=1.71``
   * - ss_105C_1v71_rclow
     - ss
     - low
     - 105 °C
     - 1.71 V
     - ``review/crossed.toml --corner ss_105C_1v71_rclow``
   * - ff_n40C_1v89_rchigh
     - ff
     - high
     - −40 °C
     - 1.89 V
     - ``review/crossed.toml --corner ff_n40C_1v89_rchigh``
   * - sf_105C_1v71, fs_105C_1v71
     - sf, fs
     - nominal
     - 105 °C
     - 1.71 V
     - ``review/crossed.toml --corner sf_105C_1v71`` (fs alike)
   * - sf_n40C_1v89, fs_n40C_1v89
     - sf, fs
     - nominal
     - −40 °C
     - 1.89 V
     - ``review/crossed.toml --corner sf_n40C_1v89`` (fs alike)

The table gives each bench's worst crossing, and every crossing that misses. A run is
``signoff sim CONFIG BENCH`` with the crossing's configuration and options. The slicer ran three
mismatch samples (``--samples 3``) at each crossing, and ``pi_step`` ran only at ss_n40C_1v71,
where the clock path pushes most. The ``pi_supply`` and ``pi_step`` rows are of the clock path
with its enable rail. The ss_n40C_1v71 row is read 50 ns after the step; the other crossings
were read 2 ns after it by the bench as it was before, 9.85 to 13.72 ps at the seven not listed,
and have not been rerun settled on this clock path.
``ctle_ac`` and ``mute_residual`` ran on the binary-weighted arrays, and no other bench holds a
CTLE stage. ``review/crossed.toml`` now extracts the first stage as ``signoff/rx.toml`` does,
and the ctle_ac crossing below was run that way. The other figures of both benches at its corners
are from the schematic stage.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Figure
     - Limit or budget
     - Result
     - Simulated
   * - ss_105C_1v71_rclow
     - term
     - 88.4 Ω differential
     - 100 Ω ±10 %
     - missed (also 88.7 Ω at ff_105C_1v71)
     - transistors, schematic
   * - ff_n40C_1v89_rchigh
     - term
     - 111.2 Ω differential
     - 100 Ω ±10 %
     - missed (also 110.8 Ω at both ss_n40C crossings)
     - transistors, schematic
   * - ss_105C_1v71_rclow
     - term
     - 197.1 fF per pad
     - ≤ 250 fF
     - met
     - transistors, schematic
   * - fs_n40C_1v89
     - bias_dc
     - 207.7 µA overhead; outputs 48.7 to 49.5 µA over all crossings
     - ≤ 0.5 mA
     - met
     - transistors, schematic
   * - ss_n40C_1v89
     - vga_ac
     - 443.0 mVppd swing with 2 Vppd in
     - ≤ 450 mVppd
     - met (437.0 mVppd at fs_n40C_1v89)
     - transistors, schematic
   * - ss_n40C_1v71
     - vga_ac
     - flatness 0.29 dB; steps 0.41 to 0.58 dB over all crossings
     - 0.5 dB steps, flat within 1 dB
     - met
     - transistors, schematic
   * - ff_105C_1v71
     - decap_ac
     - 102.9 pF
     - ≥ 100 pF
     - met
     - transistors, schematic
   * - every crossing
     - divider
     - 4.000 and 16.000 ns from four start states, duty 49.1 to 50.4 %
     - runs from any state
     - met
     - transistors, schematic
   * - ss_105C_1v71_rclow
     - demux
     - 0 of 128 wrong, 13.3 ps launch hold, 236 ps sample hold
     - 0 wrong bits, positive margins
     - met (13 ps hold as at ss, listed)
     - transistors, schematic
   * - ss_n40C_1v71
     - slicer_timing
     - clock to q 332.6 ps, q held through precharge
     - q holds
     - met
     - transistors, schematic
   * - ss_n40C_1v89
     - thr_dac
     - +211 / −208 mV at ±32 codes, no trip within ±600 mV at ±64 codes
     - ±240 mV
     - met
     - transistors, schematic
   * - sf_n40C_1v89
     - thr_dac
     - +330 / −334 mV at the end codes, DNL 0.56 LSB
     - ±240 mV
     - met
     - transistors, schematic
   * - sf_105C_1v71
     - mute_residual
     - 0.169 mV
     - half a trim LSB, about 1 mV
     - met
     - transistors, schematic
   * - ss_n40C_1v71
     - pi_supply
     - 22.06 ps push 50 ns after the step at code 96, worst of the screen's three worst data PI
       codes
     - ≤ 15 ps push
     - missed
     - transistors, schematic
   * - ss_105C_1v71_rclow
     - pi_supply
     - 14.94 ps push 2 ns after the step, worst of ten data PI codes (code 96), by the bench
       before it read the settled push
     - ≤ 15 ps push
     - met, 0.06 ps margin
     - transistors, schematic
   * - ss_n40C_1v71
     - pi_step
     - no edge lost or added, no divider slip, shortest ck_d pulse 387.4 ps (low)
     - every code both ways
     - met
     - transistors, schematic
   * - sf_105C_1v71
     - slicer
     - 2.85 mV trimmed offset, worst of three samples
     - ≤ 12 mV
     - met
     - transistors, schematic
   * - ss_105C_1v71_rclow
     - ctle_ac
     - 13.02 dB boost at the top code (11.53 dB on the schematic)
     - ≥ 14 dB at ss
     - missed
     - transistors, first stage extracted
   * - fs_n40C_1v89
     - ctle_ac
     - 8.01 ps largest delay step
     - ≤ 15 ps
     - met
     - transistors, schematic

With high passives the slow cascade boosts 16.47 dB at −40 °C and 1.71 V and 16.99 dB at 1.89 V.
The sf and fs corners with nominal passives give 13.61 to 14.84 dB, tt gives 14.43 dB and
ff_105C_1v71 gives 10.54 dB, where no row applies. The boost follows the passives far more than the transistors. Every termination
figure lies inside the spread already listed at the locked corners (84.2 to 116.8 Ω). The slicer's
power reaches 433 µW at fs_n40C_1v89 against a budget set at the typical corner, where it is
394 µW. The causes of the misses are in the failure notes under Crossed corners.

Training and the model
----------------------

The logic (``rtl/``, top ``rx_logic``) trims the four slicers with the front end muted, searches
the sixteen CTLE codes, trims again at the chosen code and locks the CDR, which votes from the
monitor slicer at the crossing. The specification's sign-sign Mueller-Muller detector can be
selected for mission mode with CDR_MM in the control register (reset 0), but on this front end
it gives 0.000 UIpp of jitter tolerance on the model at tt (Lane logic, Clock recovery).
Its registers, the training sequence, the CDR's numbers and the PI encoding are given in the Lane
logic chapter below (sections Training sequence, Clock recovery and Registers). The bit-by-bit
model around the Verilated logic is described in the Bit-by-bit link model chapter, and each of
its parameters with the block deck that measures it at the corner in the chapter Model parameters from the block
decks. Every error-rate figure of the model is an estimate. It assumes 2 ps rms of random
jitter on every sampling edge and the random noise that the corner's decks measure at the slicer
input (front end and slicer together). With the first stage extracted that noise is 1.62, 1.58 and
1.54 mV rms at tt, ss and ff (CI run of tree 7835f4f), and the tt set that the training and
bathtub figures below use carries 1.69 mV rms.

Model, parameters from the same corner's block decks with the first CTLE stage extracted, 10 MHz sinusoidal jitter with 200 ppm of
frequency offset, trained on 14 dB (``signoff sim signoff/rx.toml model --corner C``, one corner
at a time, with the edge detector and the bisecting step search in the logic; CI run of tree
7835f4f). The tolerance is
the last amplitude whose error-rate estimate over 262,144 decisions stays at or below 1e-12, with
2 ps rms of random jitter and the corner's noise (1.62, 1.58 and 1.54 mV rms):

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes trained on 14 dB
     - Jitter tolerance, 4 / 9 / 14 dB
     - Limit
   * - tt_27C_1v80
     - CTLE 12, PI 105
     - 0.650 / 0.600 / 0.550 UIpp
     - 0.3 UIpp, met
   * - ss_105C_1v71
     - CTLE 11, PI 104
     - 0.700 / 0.600 / 0.525 UIpp
     - 0.3 UIpp, met
   * - ff_n40C_1v89
     - CTLE 14, PI 106
     - 0.625 / 0.625 / 0.575 UIpp
     - 0.3 UIpp, met

With the earlier sign-sign Mueller-Muller lock the row read 0.000 UIpp at every corner, because
on the limiting front end the lock point drifted to an eye edge (design review item 12). The
logic bench on the parameters measured at tt now misses only its step_search case.

The two figures below come from one model run on the parameters measured at tt (the set that
``benches/model_params.sh`` wrote at tt_27C_1v80), on the 14 dB channel in the lane bench's
frame, PRBS31 at 0 ppm:

::

   tristeq_model --params tests/cases/model/params_tt_measured.txt --channel-dir benches/channel \
       --trace channel/board_trace.txt --loss 14 --far-end-edges smooth --first-bit-ps 100 \
       --ck-i-rise-ps 25 --seed 1 --trace-out training_trace.txt

``plots/training_trace.sh`` runs it, and ``plots/margin_scan.sh`` runs it again with
``--bathtub-out`` in place of ``--trace-out`` (``make plots`` runs both). The ck_i rise is the
model's default of 25 ps, as in the logic bench. The model assumes 2.00 ps rms of random jitter
and 1.69 mV rms of noise at the slicer input. Training took 49,149 words (786 µs), and with the
32,768-word error-rate run after it the run simulated 2,621,728 bits. The bathtub adds 32,768
words at each of 65 PI codes, 70,912,288 bits in all. Every figure here is from the model, not
from transistors.

Training trims the slicers with the front end muted (all four trims end at 0), settles for 8,192
words and then steps the CTLE through its sixteen codes. At each code the CDR settles on the edge
detector, then coasts while the monitor bisects the two sides of the eye, so the data PI code
drifts down by about 25 codes over the search as the eye moves with the code. The search picks
code 12 and retrims. The lock step then returns the monitor to the crossing, the data PI code
settles at 102 to 103 within two status polls, and lock is declared at 103. Threshold A (dLev)
sits at 18 to 20, that is about 121 to 134 mV, which is the flat top of the limiting front end.
The checker then counts no errors in 1,048,384 bits.

.. image:: plots/training_trace.png

The bathtub holds the trained codes and steps the data PI code over ±32 codes, each code on a lane
of its own, and draws the estimate against the sampling instant in the bit. The estimate stays
below 1e-12 from 19.2 to 363.1 ps. The CDR ends the run at code 104, which samples at 173.6 ps,
24.8 codes from the left edge at 1e-12 and 15.0 codes from the right one, because the PI's steps
are wider there (its measured phase steps range from 2.4 to 17.6 ps a code over the scan, top
axis). In picoseconds the right side is the wider one, 189.5 ps against 154.4 ps. Over the
error-rate run after training the data samples stayed between 140.6 and 194.1 ps. The logic bench
counts its 17 codes on the eye that it measures without random jitter, where this lock passes.
Note that the bathtub places a code at the mean instant of the two data slicers, which sample
12.5 ps apart.

.. image:: plots/margin_scan.png

Equaliser design
----------------

Each stage degenerates its pair with a resistor array and a capacitor array on the shared 4-bit
code, and both arrays are binary-weighted: bit k switches exactly 2^k identical units beside a
fixed base. The resistor arrays are conductance-binary, with 2^k legs for bit k, each leg two
res_high_po units at 2.85 um with its own nfet switch between them, so every code step opens one
leg and Rs rises with the code. The capacitor units are squares of cap_mim_m3_1 with a switch to
vss scaled to the unit.

.. list-table::
   :header-rows: 1

   * - Array
     - Switched unit
     - Fixed base
     - Rs or Cs per code
   * - ctle1_rdeg
     - 1 + 1 units of 3.08 um and a 4 um switch, 1524 Ω a leg
     - 3 legs of 1 + 1 units of 5.90 um
     - 87.7 Ω (code 0) to 640 Ω (code 15)
   * - ctle1_cdeg
     - 12 × 12 um, 334 fF a side, on while its bit is clear
     - 1 unit of 20.76 × 20.76 um, 984 fF a side
     - 3.00 pF (code 0) to 0.49 pF (code 15)
   * - ctle2_rdeg
     - 1 + 1 units of 2.85 um and a 4 um switch, 1461 Ω a leg
     - 5 legs of 1 + 1 units of 3.30 um
     - 69.6 Ω (code 0) to 244 Ω (code 15)
   * - ctle2_cdeg
     - 13.14 × 13.14 um, 400 fF a side, on while its bit is set
     - none
     - 0 (code 0) to 3.00 pF (code 15)

``eqdesign`` designs the sixteen steps of the two stages together, following "Design Techniques
for Switched-Capacitor Adaptive Line Equalizer" (Sections III, IV and VI). Step k is fitted to a
channel whose loss at 1 GHz is 4 + 12k/15 dB. For each step it minimises the summed absolute ISI
cursors from −2 to +5 UI, normalised to the main cursor, by iterated linear programming in GLPK,
with the gain and group-delay jumps between steps bounded, the gain at 1 GHz above 17 dB and each
stage's top-code boost above 8 dB at the slow corner. Its stage model counts the input pair's
body and output conductance and the tails' output conductance. The delay steps are held at the
typical and fast corners' stage values as well, because the uniform conductance steps move the
zeros furthest there. It then rounds counts to whole units and sizes to a 0.01 um grid, searches
±3 steps on each, and scores the candidates by their pole-zero deviation weighted by 1/\|1−x\|
after matched z-mapping at the baud rate. Its model gives 16.50 dB of boost at the top step
(8.25 dB a stage), largest delay steps of 6.4, 6.2 and 10.1 ps at ss, tt and ff, and a worst
resistor error of 0.18 % against the fit (``make arrays``, model). On transistors with the first stage extracted the
cascade gives 17.88 dB at ss and −40 °C and 17.33 dB at 105 °C, and its largest delay step is
13.87 ps at ff (16.41 dB, 16.01 dB and 9.11 ps with the schematic stage).

Channel
-------

The board trace is a coupled pair of differential striplines given per metre in
``channel/board_trace.txt``. ``chgen`` solves the four-conductor line per frequency, finds the
lengths for 4, 9, 14 and 16 dB at 1 GHz (0.353, 0.791, 1.227 and 1.401 m) and writes each as a
12-section RLGC ladder with skin and dielectric branches behind lossless delay lines. The ladders
agree with the analytic S21 within 0.04 dB at 1 GHz, and their pulse responses agree with an
inverse FFT of it within the test's tolerances (ctest, ngspice). Above about 2 GHz the ladder is
lossier than the line (3 dB at 5 GHz on the 14 dB length). Far-end crosstalk from the aggressor
pair is 2.5 to 3.2 % of the pulse peak.

.. image:: plots/channel_loss.png

.. include:: logic.rst

Logic implementation
====================

The lane logic is taken from its SystemVerilog to a routed sky130hd block by the stock
OpenROAD-flow-scripts in ``$FLOW_HOME``. ``flow/run.sh`` runs the flow on ``flow/config.mk`` in a
work folder outside the tree (``build/flow`` by default). Yosys reads ``rtl/files.f`` through its
built-in slang front end, with ``SYNTH_ARGS = -noabc`` so that adders do not become slow ripple
chains on sky130hd. The flow places the logic at 30 % utilisation and a target density of 0.45,
and it repairs setup and hold at its slow and fast Liberty corners together (ss_100C_1v60 and
ff_n40C_1v95, a 0.3 ns setup and a 50 ps hold margin, OR_SEED 1).

Most of the flow's time goes to routing, and most of the detailed router's work went to met1
conflicts at the cells' li1 pins rather than to congestion. Every cell therefore has one free site
on each side in both placements, and synthesis leaves out the six-input a222oi_1, which drew seven
violations a cell. Global routing keeps only 40 % of met1's tracks (``flow/fastroute.tcl``) and
sends horizontal wires up to met3, and the detailed route reuses the pin access that global
routing worked out. After global routing, ``flow/antenna_margin.tcl`` repairs antennas with
diodes and a 50 % ratio margin in place of the stock repair, because the detailed route does not
keep the jumpers that a global-route repair inserts. The detailed route's own check still finds a
few nets, where the detailed route joins the driver through a higher layer than the global route
did, and ``flow/antenna_route.tcl`` repairs them in place of the stock loop, working out pin
access again for the new diodes, which the stock loop's reroute would not (failure notes, Flow
over its share of the CI time). Setup is repaired to a 0.3 ns margin, because the register read
path can lose 0.35 ns between the global route's estimate and the extracted wiring. OpenROAD runs
with the jemalloc allocator, which ``.ci/run`` installs, because pin access spends about half its
time allocating memory, and the flow writes no metrics reports before the final one. The kit has no view at the lane's own corners, so
the slow view is at 1.60 V against 1.71 V (and 100 °C against 105 °C) and the fast one at 1.95 V
against 1.89 V. After the flow's last extraction,
``flow/final_report.tcl`` writes the worst path of every path group at each corner, and
``benches/flow.sh`` reads from it and from the detailed route's log and DRC report the three
figures that sign-off judges.

In tree 1bca030 the flat netlist had 9,079 cells before the flow's repairs. Synthesised with its hierarchy kept
(the flow's own synthesis with ``SYNTH_HIERARCHICAL=1``, typical library), the modules held:

.. list-table::
   :header-rows: 1

   * - Module (instance)
     - Cells
     - Flip-flops
     - Area (µm²)
   * - rx_sequencer (u_sequencer)
     - 2,853
     - 465
     - 29,453
   * - rx_regs (u_regs)
     - 1,230
     - 209
     - 13,079
   * - cdr_loop (u_cdr)
     - 1,001
     - 40
     - 7,555
   * - eye_scan (u_scan)
     - 865
     - 117
     - 7,809
   * - prbs_check (u_check)
     - 744
     - 136
     - 7,711
   * - cdr_lock (u_lock)
     - 631
     - 76
     - 5,679
   * - pi_encoder (u_pi_data, u_pi_monitor)
     - 503, 498
     - 42, 42
     - 4,061, 4,063
   * - rx_logic (top level)
     - 313
     - 50
     - 3,233
   * - prbs_gen (u_check.u_reference)
     - 263
     - 31
     - 2,404
   * - dlev_loop (u_dlev)
     - 252
     - 15
     - 2,532
   * - mm_detector (u_detector)
     - 167
     - 0
     - 1,403
   * - rx_deser (u_deser)
     - 128
     - 128
     - 3,203
   * - edge_detector (u_edge_detector)
     - 127
     - 0
     - 1,333
   * - rx_reset_sync (two)
     - 6
     - 4
     - 108
   * - total
     - 9,581
     - 1,355
     - 93,625

The hierarchy stops optimisation across module ports, so the total is above the flat netlist's.
The sequencer is the largest part: it keeps a score and an eye opening for each of the 16 CTLE
codes and four trim walks with their counters. cdr_loop and the two PI encoders decode all three
candidates of the next code from registers and let the late vote only pick one, which keeps the
vote's path short at the slow corner.

The table is of tree 1bca030. Since then every counter is sized from the parameter it counts to,
so the sequencer's step counter takes 17 bits instead of 20 and its measurement counter 7 instead
of 16, and the height and side counts of the CTLE search, which are only compared with their
limit of 2, stop one above it. The register read decodes the low six address bits, since every
register lies below 0x40, and the top two gate the word. The PI encoders take the neighbouring
weights as shifts of the registered thermometer. The lock detector compares the integral word's
change with two signed compares instead of its magnitude, and the three monitor targets share one
sum of code and offset. None of this changes what the ports and registers show: the register
read, the PI encoder, the lock detector and the monitor sum were each proven equal to the old
module (Yosys and SymbiYosys miters), and the counters rest on the tests and the logic bench,
which prints the same lines as before. The flat netlist went from 9,123 to 8,548 cells and from
87,907 to 84,530 µm² in the flow's synthesis alone (sequencer 2,853 to 2,562 cells, rx_regs 1,233
to 1,019, each PI encoder about 490 to 419). Synthesis with ABC_AREA=1 gives more cells (10,447)
and was not taken.

Constraints
-----------

``flow/constraint.sdc`` takes its clock and port timing from the lane's benches where one gives a
number. Every path carries a 5 % derate (0.95 early, 1.05 late) on cells and nets at both corners,
and the clocks carry 50 ps of setup and 20 ps of hold uncertainty for the PI's 7.8 ps steps and the
divider's jitter, which no bench measures.

.. list-table::
   :header-rows: 1

   * - Ports
     - Clock
     - Delay
     - Source
   * - clk250_i, clk62_i
     - ck250 (4 ns) and ck62 (16 ns), one origin
     - ck62 source latency 0.253 ns early, 0.422 ns late
     - the divider's ck62 lag behind ck250, 252.87 ps at ff_n40C_1v89 and 421.62 ps at
       ss_105C_1v71 (``signoff sim signoff/rx.toml divider --corner C``, transistors)
   * - data8_i, err8_i
     - ck250
     - input 2.315 ns min, 2.702 ns max
     - ck250's high time plus the demux launch after the falling edge: 1964.8 + 350.12 ps at
       ff_n40C_1v89 and 2009.7 + 691.98 ps at ss_105C_1v71 (``signoff sim signoff/rx.toml demux
       --corner C``, transistors)
   * - reg_addr_i, reg_wdata_i, reg_we_i, reg_re_i; reg_rdata_o, word_data_o, word_err_o
     - ck62
     - 0 ns min, 8 ns max, in and out
     - assumed: half the period for the chip's digital side
   * - ctle_code_o, vga_gain_o, mute_o, thr_a_o, thr_b_o, trim_*_o
     - ck62
     - output 0 ns min, 8 ns max
     - assumed: half the period for the wires to the analog blocks, since the sequencer waits at
       least CodeSettleWords (1024 words) after a change before it measures
   * - weight_d_o, weight_m_o, quad_d_o, quad_m_o
     - ck62
     - output 0 ns min, 1.7 ns max
     - ``pi_step`` steps the lines every 2.04 ns at every phase of ck_d with 200 ps of spread and
       holds an edge to the new code from 1.5 ns after the step
   * - rst_ni
     - none
     - 4 ns max delay, no hold check
     - the reset's release is retimed by the two reset synchronisers

Every port delay counts from its clock port's own edge, so the flow needs the SDC only once and
times the clock trees' insertion against the ports. The demux inputs count from the rising ck250
edge at clk250_i, which the divider drives. The demux
launches on the falling edge and the logic takes the byte on the next rising one, so the high
time that the demux bench measures is added to its launch times.

Results
-------

From the ``flow`` bench in the ``.ci/run`` of tree 1bca030 on 6 cores, which ran ``bash
benches/flow.sh`` and so ``flow/run.sh`` in ``build/signoff/rx/spec/flow/tt_27C_1v80/flow`` (the
tt in the path is only the folder's name). The figures are from the flow's own reports after its
final extraction (sky130hd Liberty, not transistors).

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
   * - Cells
     - 10,124 logic cells, of which 1,349 are flip-flops and 665 are timing-repair buffers, plus
       3,900 tap and 42 antenna-diode cells
   * - Area
     - 107,157 µm² of cells, 37 % utilisation
   * - Detailed-route violations
     - 0 (``flow.route_violations``, limit 0)
   * - Worst setup slack
     - 0.154 ns at slow, reg_addr_i[0] to u_regs.reg_rdata_o[29] (``flow.setup_slack_ns``, limit 0)
   * - Worst hold slack
     - 0.067 ns at fast, reg_wdata_i[11] to u_regs.scan_words_q[11] (``flow.hold_slack_ns``,
       limit 0)
   * - Run time
     - 36.3 CPU minutes on the one thread that sign-off gives the bench (step logs), of which
       synthesis to the clock tree took 5.3, global routing 7.7 and detailed routing 22.5 with
       one antenna round; 41.9 CPU minutes in a run of the bench alone (``signoff sim
       signoff/rx.toml flow``), against 59.2 in the CI run of tree 7835f4f (failure notes, Flow
       over its share of the CI time)

The table below is from the CI run of tree 7835f4f, before the padding and the routing settings.

.. list-table:: Worst path of each check at each corner
   :header-rows: 1

   * - Check
     - Corner
     - Slack
     - Startpoint
     - Endpoint
   * - setup
     - slow
     - 0.010 ns
     - reg_addr_i[4] (ck62)
     - u_regs.reg_rdata_o[12]
   * - setup
     - fast
     - 1.224 ns
     - data8_i[1] (ck250)
     - u_deser.data_shift_q[25]
   * - hold
     - slow
     - 0.275 ns (removal)
     - u_reset250.sync_q[1]
     - u_deser.data_shift_q[4]
   * - hold
     - fast
     - 0.072 ns
     - reg_wdata_i[18] (ck62)
     - u_regs.ovr_trim_q[18]

The slow corner's setup path runs from the register bus's address through the read mux, and it
is met with 10 ps to spare against the 8 ns that the bus's own side keeps. In the flow's first
configuration, without the setup margin and the second antenna repair, the demux inputs kept
1.052 ns of setup and 2.069 ns of hold slack at slow and 1.232 ns and 2.177 ns at fast, read from
the final layout by ``flow/port_paths.tcl`` (``TRISTEQ_ROOT=$PWD make -f $FLOW_HOME/Makefile
DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=TREE RUN_SCRIPT=$PWD/flow/port_paths.tcl run`` on
``/work/runs/flow/bench``), and in the CI run their setup slack at fast is 1.224 ns. So the logic
would take the bytes correctly with the demux launch up to about 1 ns later or 2 ns earlier than
the bench gives.

The divider's ck62 rises 253 to 422 ps after its ck250 (the SDC's ck62 source latency), and the ck62 tree is the longer one (insertion 0.79 to 2.00 ns
against 0.21 to 0.61 ns for ck250, over both corners, in the first configuration's run). The 64 bits that cross from the ck250 shift
register into the ck62 word are therefore a hold path of more than a nanosecond. The hold repair
after the clock tree found 251 endpoints short (worst at u_deser.word_err_o[31]) and inserted
187 buffers, and the crossing ends with 0.072 ns of hold slack at fast and 0.242 ns of setup slack
at slow.

The interpolator lines (72 ports) leave the block between 2.771 and 4.127 ns after their ck62
edge at slow and between 1.213 and 1.820 ns at fast, earliest early path to latest late path
(``6_corners.rpt``). That spread is wider than the 200 ps that ``pi_step`` applies, but a code
step changes one line (PI codes) and the CDR moves at most one code a word, so the lines' skew
cannot split an edge.

The first configuration ended with 4 ps of setup slack at slow (``/work/runs/flow/bench``). With
``SETUP_SLACK_MARGIN=0.05`` the same flow ended with 0.087 ns of setup and 0.066 ns of hold slack
on 2 cores (``/work/runs/flow/try5``), and the committed configuration, which adds the margin and
the second antenna repair, ends with 10 ps in the CI run on one thread. The repairs run on
several threads and on one do not take the same steps, so the margin does not carry over exactly
to the final slack.

CI time
-------

``.ci/run`` builds the tree and draws the first stage, then runs the tests and both configurations
side by side, and the plan gives each part a share of 150 CPU minutes. The shares and what each
part took are below. The ``.ci/run`` of tree f0ae4a5 ran on 6 cores beside a second run on the
other 2, so all 8 cores were busy and its CPU times run higher than those of a single run (README,
Using it). The figures of single benches come from ``signoff sim`` runs of the same settings on
the same machine while other work ran beside them.

.. list-table::
   :header-rows: 1

   * - Part
     - Share (CPU min)
     - Took (CPU min)
     - Source
   * - build and tests
     - 8 with the drawn stage's configuration
     - 4.7
     - ``make test JOBS=1`` from a clean build folder (tree 1bca030)
   * - drawn stage's configuration (DRC, LVS, extraction, ctle1_ac, layout fault)
     - (above)
     - 1.8
     - ``signoff run signoff/ctle1.toml -j 1`` (tree 1bca030)
   * - lane bench at tt, ss, ff
     - 14 a corner
     - 17.3, 16.7, 24.0 (transistor part 10.8, 10.0, 16.6; block decks 5.8, 5.6, 6.7)
     - the bench's own ``cpu_s`` figures in the 6-core run
   * - model bench at tt, ss, ff
     - 5 a corner
     - 5.7, 5.5, 6.5 (block decks 5.4, 5.2, 6.2)
     - the same run
   * - slicer at tt, ss, ff (30 samples each)
     - 8 a corner
     - 3.0, 2.9, 3.4
     - ``signoff sim signoff/rx.toml slicer --corner C -j 1`` (tree 1bca030)
   * - ctle_ac (five runs) and pi_supply
     - 10 in all
     - 2.6 and 44.2
     - ``signoff sim`` of ctle_ac (tree 1bca030); pi_supply's ``cpu_s`` in the ``.ci/run`` of
       tree ed34e19, a screen of ten data PI codes (7.7) and three settled decks, two at a time
   * - logic bench
     - 2
     - 0.9
     - ``signoff sim signoff/rx.toml logic`` (tree 1bca030)
   * - flow
     - 15
     - 34.1
     - the flow's step logs in the 6-core run
   * - faults (model bench at three corners, ctle_ac at three, the logic fault's build and bench)
     - 20 in all
     - about 21 (485 s of wall time)
     - the model bench's figures above, the logic fault alone through sign-off (2.9), ctle_ac on
       the patched copy (1.2)

The lane at ff, the model's block decks, pi_supply, the flow and the faults are over their shares, and
``signoff/pending`` lists them with their attempts. The flow is also the longest single job, and
sign-off starts the benches in the order of the specification's rows, so in the 6-core run it
started 11.8 minutes after sign-off, once the slicer samples and the model benches had taken the
free cores, and it set the wall time. In that run the faults stage failed: the jitter-tolerance
fault's clock deck stopped on a check that the two clock halves mirror each other, which the
planted bug breaks, so no parameter file was written and the fault was not caught. The deck now
carries the offset between the halves into the table instead (failure notes, Clock halves taken
to mirror each other).

.. include:: model.rst

.. include:: model_params.rst
