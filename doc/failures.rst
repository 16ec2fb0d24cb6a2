Design failures
===============

Each entry is a design or bench failure met while building the first lane, with its cause, the
fix and the run that showed it. Figures are from transistor (schematic) runs unless said otherwise.

Lane and bench
--------------

Kit diode models stop the lane transient
   Cause: the ESD clamps in ``rx_term`` used the kit's pd2nw and pw2nd diode models. With them,
   every lane transient and the muted front end stopped with "timestep too small" within the
   first nanoseconds, at nodes all over the deck. A deck of ``rx_term``, the board coupling and a
   pulse source showed it alone, and only with the pd2nw diode in it.
   Fix: both clamps are gated-off MOS devices whose drain junctions are the same n+/pwell and
   p+/nwell diodes. Pad capacitance is 164 to 199 fF over the corners (``signoff sim
   signoff/rx.toml term``).

Clamp diode in the bias source
   Cause: an ideal clamp diode on the bench's 50 uA source stopped the lane at 6.07 ns.
   Fix: the source has only a 100 Mohm leak as its DC path.

All four clock phases equal at the operating point
   Cause: the bench's Ib and Qb clocks started low like I and Q, so the operating point saw four
   equal phases, both PI outputs equal and all four slicers evaluating with balanced inputs.
   Fix: Ib and Qb start high, as the complements of I and Q.

Coupling capacitors charged to the first bit
   Cause: the far-end PWL held the first bit's level at t = 0, so the operating point charged the
   100 nF coupling capacitors to it and the slicer input stayed offset (63 of 127 bits wrong on
   the behavioural lane). Fix: the source rests at 0 V until the first bit.

Bit alignment rule too strict
   Cause: a lane with 20 errors stopped with "no alignment" instead of reporting its count.
   Fix: an alignment is accepted when its error count is at most a quarter of the bits and beats
   the next latency by an eighth.

Figures printed with the bench prefix
   Cause: signoff reads ``name = value`` and judges it as ``BENCH.name``; lines printed as
   ``bench.name = value`` were not read, so rows had no value. Fix: benches print plain names.

Bit errors from the demux of data slicer 1
   Cause: the first transistor lane at tt opened a 243 mV eye with the sampling edge 3.5 ps from
   its centre, and the slicer inputs gave every bit right at the clock edges, yet 16 of 127 bits
   were wrong, all in the odd positions of data8. Data slicer 1's demux shifts and the divider
   toggles on the same rising edge of ck_d, and in the lane the launch flops clocked only 60 to
   90 ps after that demux's shift register had moved. The demux bench had shown 219 ps, because
   its clocks were not the lane's. Fix: four inverters delay the launch clock by about 150 ps at
   tt (``benches/demux.sp`` at tt now shows 333 ps of setup and 123 ps of hold on its own clocks).
   Run: ``signoff sim`` of the lane at tt with PI code 32, and a 40 ns rerun that recorded the
   demux's internal clocks.

Slicers stuck at ss in the lane
   Cause: at ss_105C_1v71 every data8 bit read 0 after the first word, while the slicer inputs
   held a 222 mV eye and gave every bit right at the clock edges. The PI's falling edges are not
   controlled, so ck_d is low for only about 310 ps at ss, and 1 um precharge devices brought the
   latch nodes only to about 0.99 V in that time. Each evaluation then started unbalanced and gave
   the same answer. The slicer bench had not shown it, because its clock is low for half the
   period. Fix: precharge devices of 3 um on the drain nodes and 2 um on the latch nodes; a 14 ns
   rerun of the ss lane showed both latch nodes at 1.75 V before every edge and q following the
   input. The trimmed offset stays under 3 mV at tt and ss over 30 samples (``signoff sim
   signoff/rx.toml slicer --corner C``).

Trapezoidal integration stopped at a breakpoint
   Cause: the lane at PI code 0 stopped at exactly 1.5 ns with a time step too small and no cause
   recorded, at a clock breakpoint. The same deck with Gear integration ran on.
   Fix: the lane deck used ``method=gear``. Since the bench's sources lost their breakpoints (see
   Lane cost), the deck is back on the trapezoidal rule, and the PI code 0 deck ran through 6 ns.

Time step too small in the muted bench's channel
   Cause: ``mute_residual`` stopped with a time step too small inside the channel model, in the
   internal node of the last section's differential-mode line (``t_vp_vn_12``), on the ff run
   of the first drawn stage at 1.7 ns and on the tt run of the cut-back met1 variant above at
   1.89 ns. Its code 0 run was lost, so the bench printed no figure. Run by hand, the failing tt
   deck ran through with ``.option itl4=100`` and with ``method=gear`` alike, and the two gave
   1.169 and 1.172 mV. Fix: none in the deck, because with the neutralised switches the bench
   runs through at all three corners. The failure depends on the netlist, so a change of the
   drawn stage can bring it back, and raising ``itl4`` is then the smaller change.

Lane CPU time
   Cause: the transistor lane cost about 28 CPU seconds per nanosecond (about 45 CPU minutes at
   a corner for 187 bits), against the plan's 12 CPU minutes. Most of the time is device
   evaluation in the two PIs, the four demuxes and the resistor chains of the CTLE arrays (the
   deck has 16,294 equations). Fix: the preamble was cut to 24 bits, and the bench's stimulus and
   simulator settings were changed as told under Lane cost, which brought the tt and ss runs to
   about 11 and 10 CPU minutes. The ff run still takes 16.

CPU time of CI read as zero
   Cause: ``.ci/run`` piped the shell's ``times`` into awk, so it ran in a subshell, whose
   children's times start at zero, and the first CI run printed 0.0 CPU minutes. Fix: ``times``
   writes to a file in the script's own shell and awk reads the file.

Lane cost
---------

The transistor lane's cost was cut by its stimulus and simulator settings alone. No netlist
changed, and the lengths stayed at a 24-bit preamble, 127 compared bits and a 36-bit tail. All CPU
times below are ngspice's user time on one core of a shared 8-core machine that was running 6 to 8
other simulations, so a run's CPU time varies by about 15 % with the load. Iteration counts don't.
On that machine the deck as it was cost 1965 CPU s at tt (about 33 minutes).

Breakpoints, then truncation error
   Cause: every corner of a pulse or PWL source is a breakpoint, where ngspice cuts the step and
   restarts at first order. The four bench clocks gave 8 such corners a nanosecond, and the far
   end and aggressor PWLs about 4 more. With them the step averaged 4 ps, so the 5 ps step limit
   hardly mattered. Without them the limit held the step almost everywhere, and above it the
   truncation error of the clock edges set the step.
   Fix: ``smooth_clock_source`` in the bench parts gives the same linear 50 ps ramps from a
   soft-clamped triangle wave, with corners rounded over about 2.5 ps (its crossings at 10, 50 and
   90 % lie within 0.4 ps of the pulse's). ``prbsgen --edges smooth`` writes each data edge as a
   tanh with a time constant of 60 ps / pi, which matches the spectrum of the 60 ps ramp to second
   order. ``clock_source`` is unchanged, because the PI stepping bench and the bench-part test use
   it. A first try with the clock as a sum of odd harmonics up to the 39th (Lanczos-weighted) put
   ck_d 1.6 ps late, against 1.0 ps for the soft clamp. Its 10 and 90 % crossings were 1.5 ps off
   the pulse's.

Gear delays the clocks
   Cause: Gear integration put ck_d later as its step grew, by 3.8 ps with a 20 ps step limit and
   by 6.8 ps with ``trtol=30`` as well. The sampling margin moves by as much.
   Fix: the trapezoidal rule, with ``trtol=12`` and a 20 ps step limit. At the same settings it
   needed 25 to 30 % fewer iterations than Gear and shifted ck_d less.

Braces in a B-source expression
   Cause: ngspice pasted ``{delay+2.75e-10}`` into a B-source as ``(0) + 2.75e-10`` with no
   parentheses around it, so ``time-{delay+...}`` added the offset instead of subtracting it, and
   the first harmonic clock was 450 ps off. Fix: each brace is wrapped in parentheses.

The runs that ranked the settings used the first 20 ns of the tt deck that ``benches/lane.sh``
writes. Data reaches the slicer at about 8 ns, so each was compared with the 5 ps Gear run from 8
to 20 ns: the shift of the rising crossings of ck_d and ck_d_b (the sampling instants), and the
slicer input (sp - sn) at those instants. The first 8 ns, before data reaches the slicers, cost
about twice as much per nanosecond as the rest.

========================================  ===========  ======  ==========  ================  ==========
Sources and settings (20 ns)              Step limit   CPU s   Iterations  ck_d shift, max   Input, max
========================================  ===========  ======  ==========  ================  ==========
pulse and PWL, gear (the deck as it was)  5 ps         545     19,283      (reference)       (ref.)
harmonic clocks, tanh data, gear          5 ps         479     16,337      1.7 ps            0.24 mV
soft-clamp clocks, tanh data, gear        5 ps         378     16,537      1.1 ps            0.18 mV
harmonic, gear                            10 ps        388     14,321      2.9 ps            0.71 mV
harmonic, gear                            20 ps        401     14,972      3.8 ps            0.78 mV
harmonic, gear, trtol=30                  20 ps        172     6,821       6.8 ps            1.75 mV
soft clamp, gear, trtol=15                20 ps        235     10,114      4.9 ps            1.41 mV
soft clamp, trap                          20 ps        257     10,843      2.4 ps            1.40 mV
soft clamp, trap                          40 ps        245     10,983      2.8 ps            1.38 mV
soft clamp, trap, trtol=10                20 ps        238     8,845       3.3 ps            1.22 mV
soft clamp, trap, trtol=10                30 ps        248     9,041       5.2 ps            1.61 mV
soft clamp, trap, trtol=10, xmu=0.4       20 ps        210     7,814       4.6 ps            1.52 mV
soft clamp, trap, trtol=10, vntol=1e-5    20 ps        220     8,680       3.5 ps            1.31 mV
same with abstol=1e-10                    20 ps        218     8,518       3.4 ps            1.13 mV
soft clamp, trap, trtol=12                20 ps        217     7,911       4.1 ps            1.42 mV
soft clamp, trap, trtol=15                20 ps        169     6,977       3.9 ps            1.53 mV
========================================  ===========  ======  ==========  ================  ==========

A 30 or 40 ps step limit gave more rejected steps and no saving. ``xmu=0.4`` damped the trapezoidal
rule and moved the slicer input's zero crossings by 4.4 ps. ``vntol`` and ``abstol`` saved under
4 % of the iterations. The lengths were kept. At tt the last compared bit is read at the word
clock edge at 88 ns, and a corner whose word boundaries fell a word later would read it at 92 ns.
The 36-bit tail ends at 93.5 ns, so cutting it could save at most 3 %. A shorter preamble would
compare the same PRBS7 bits against other aggressor bits and neighbour pulses.

The whole tt lane was then run from the same deck with four trapezoidal settings, all with the
new sources and a 20 ps step limit, and measured with ``lanemeas``. Every run had 0 errors in
127 bits and a latency of 22 bits.

=======================  ======  ==========  ==========  ===============
Whole lane at tt         CPU s   Iterations  Eye height  Sampling margin
=======================  ======  ==========  ==========  ===============
gear, 5 ps (as it was)   1965    --          243.08 mV   205.09 ps
trap                     930     40,345      242.43 mV   203.49 ps
trap, trtol=10           734     32,296      241.00 mV   203.36 ps
trap, trtol=12           714     29,415      240.77 mV   203.23 ps
trap, trtol=15           589     26,786      240.92 mV   202.04 ps
=======================  ======  ==========  ==========  ===============

We chose ``trtol=12``, which lost no more than ``trtol=10`` and left room at ss, where the margin
is smaller. ``trtol=15`` lost 1.5 % of the margin at tt already. The signoff runs of the bench with
these settings (``signoff sim signoff/rx.toml lane --corner C``, transistors) gave:

==============  ===========  =========================  ============================  ========
Corner          CPU s        Eye height (before)        Sampling margin (before)      Errors
==============  ===========  =========================  ============================  ========
tt_27C_1v80     646          240.55 mV (243.1), -1.0 %  202.28 ps (205.1), -1.4 %     0 of 127
ss_105C_1v71    585          219.1 mV (220.7), -0.7 %   162.83 ps (164.7), -1.1 %     0 of 127
ff_n40C_1v89    975          252.66 mV (253.5), -0.3 %  186.25 ps (183.6), +1.4 %     0 of 127
==============  ===========  =========================  ============================  ========

Most of the change is in the sampling instants. Over the tt run the rising crossings of ck_d and
ck_d_b come 2.9 ps later on average (1.0 to 4.2 ps) than with 5 ps Gear steps, against 1.7 ps at the
default trtol, and the slicer input's zero crossings move by about 1 ps. The right side of the
margin binds at tt and ss, so the margin falls there, and the left side binds at ff, so it rises.

The ff run misses the 15-minute aim. It needs 43,318 iterations against 29,047 at tt, with 1,623
rejected steps against 865. In the first 20 ns of the ff deck a 15 ps step limit saved nothing,
``itl4=25`` changed nothing (no step failed to converge) and ``trtol=15`` saved only 6 % of the
iterations, while it moved ck_d further.

The bench prints its ngspice CPU time as ``cpu_s``. The behavioural lane gave the same eye
(130.39 mV) and margin (178.53 against 178.43 ps) as before in 111 against 145 CPU s.

The ff lane over its share, second round
   Cause: in the CI run of tree 7835f4f the ff lane's transistor part took 967 CPU s against
   the plan's 600. On the ff deck, cut to its first 12 ns and rerun by hand, the 20 ps step limit
   binds and Newton iterations set the cost, about 8.6 a step at ff and −40 °C against 4.9 at tt.
   Tried on that 12 ns deck (iterations against 7,809 for the deck as it was): reltol=3e-3 alone
   5,819; trtol=30 5,777; both 6,316; reltol=3e-3 with abstol=1e-10 and vntol=1e-5 5,376 (kept);
   the same with reltol=5e-3 5,788, with a 40 ps step limit 11,421, with a 10 ps limit slower
   still, with Gear 6,458, with abstol=1e-9 and vntol=1e-4 5,552; itl4=20 changed nothing. The
   kept set moved the slicer input at its samples by at most 0.42 mV and ck_d by at most 2.7 ps
   over 2 to 12 ns. The operating point at −40 °C spent 46.5 s loading the matrix with a nodeset
   on each of 3,208 nodes, because ngspice searches a nodeset node's row at every iteration;
   nodesets on the lane's own 1,551 nodes gave the same solution within 5 µV in 30.7 s. The
   32-bit tail still holds the 23 to 25-bit latency at every corner. With 20 ps steps the single
   ck_i rise that the model's comparison read came out 3.3 ps early at ff, so the bench now gives
   the model the mean of 20 periods.
   Fix: the kept tolerances in the transient only, nodesets on the lane's own nodes and a 32-bit
   tail. The whole runs took 23 % fewer iterations at tt, 17 % at ss and 21 % at ff (43,220
   against 54,466), with eye height and sampling margin within 0.22 mV and 0.56 ps of before and
   the same trained codes. ff still needs about 770 CPU s scaled to the CI run against 600, and
   stays in ``signoff/pending`` (lane_cpu_time). A shorter preamble was not tried, because no run
   shows the lane settled before bit 24. Runs: ``signoff sim signoff/rx.toml lane --corner C
   --out /work/runs/lane/before_C`` and ``after_C``, ``after2_ff`` and ``after2_tt``, and the
   12 ns decks in ``/work/runs/lane/scratch_ff``.

The ff lane over its share, third round
   Cause: ngspice-45 raises any transient iteration limit below 100 to 100, so every step whose
   Newton iteration fails costs 100 iterations before the step is cut by 8. In the CI run of tree
   1bca030 the ff lane failed 138 steps (3 at tt, 1 at ss), a third of its 43,220 iterations. They
   fall where the divider, demux and slicer latches regenerate, which at ff and −40 °C takes a few
   ps, so a 20 ps trapezoidal step across them often finds no solution. Tried on 12 ns of the ff
   deck (iterations against 5,508): bypass=1 5,876 with a fifth less loading time an iteration but
   ck_d 3 ps early; trtol=7 5,641; a 10 ps limit 5,214 with no failure; 12.5 ps 4,609; 15 ps 4,885;
   breakpoints (a PWL on a separate node) just before the two failing events of each period 4,680.
   Nodesets on a third of the lane's nodes broke the −40 °C operating point. On the whole ff
   transient the breakpoints took 34,033 iterations but moved the sampling margin by 1.26 ps, and
   new failures appeared at other events; 15 ps took 38,654 and moved it by 0.88 ps.
   Fix: a 12.5 ps step limit below 0 °C. The ff transient failed once and took 34,951 iterations
   (−19 %), with the same trained codes, 0 errors in 127 bits, eye height 260.51 mV against 260.56
   and sampling margin 189.63 ps against 189.78. tt and ss keep 20 ps and their decks. ff's
   transistor part took 938.6 CPU s on a loaded machine, about 813 s at the CI run's load and 740 s
   on an idle core by its iterations, so it stays over 600. Runs: ``signoff sim signoff/rx.toml
   lane --corner C --out /work/runs/lane3/final2_C`` (and ``final_C`` for 15 ps), the 12 ns and
   whole decks in ``/work/runs/lane3/scratch_ff``.

Channel
-------

Echo between ladder sections
   Cause: each lumped section reflects a little and the echoes add at twice the block delay; with
   a lumped fraction of 0.03 the 16 dB ladder's pulse misfit was 0.95 and it was 1.1 dB too lossy
   at 2 GHz. Fix: lumped fraction 0.01 with 12 sections (misfit 0.715). Run: ``chgen --sections N
   --lumped-fraction S`` and the ladder test.

Skin and dielectric fits over their limit
   Cause: 6 skin and 5 dielectric poles from 3 MHz to 60 GHz gave worst errors of 4.3 % and 8.5 %,
   so the generator stopped. Fix: 7 skin poles from 2 MHz to 60 GHz and 5 dielectric poles from
   5 MHz to 10 GHz (2.6 % worst).

Far-end swing doubled
   Cause: the first far-end part doubled the source difference, which gave 1.6 Vppd.
   Fix: the part is a plain 50 ohm per side with 200 fF, and the PWL is the open-circuit voltage.

Equaliser tool
--------------

Unbounded capacitor
   Cause: with no size limit the fit put 841 units (about 197 pF per side) into stage 1.
   Fix: ``--max-side-cap-pf`` (default 6) and ``--max-legs`` (default 400).

Rounding broke the step limits
   Cause: scoring only the pole-zero deviation gave a 14.8 ps delay step against the fit's 10 ps,
   and bits that were no longer super-increasing. Fix: each bit is raised to the sum of the bits
   below it, candidates inside every limit are ranked by deviation, and the fit works 2 ps and
   0.2 dB inside the limits.

Greedy rounding order
   Cause: ranking candidates by excess first let the deviation rise from 0.35 to 3.09 and the Rs
   error reach 226 %. Fix: excess enters the score only when no candidate is inside the limits.

Coarse resistor unit
   Cause: a 420 ohm unit gives one or two legs at the top code and Rs errors of 35 to 48 %.
   Fix: units are chained in each half-leg, with the chain length taken from the continuous
   array fit, followed by a refit.

Missing poly capacitance
   Cause: the stage model left out the poly-to-substrate capacitance of the resistor chains. The
   transistors gave 12.9 dB of stage-2 boost against 8.3 dB in the model and a 21.1 ps delay step
   (``signoff sim ... ctle_ac --corner ss_105C_1v71``). Fix: an open leg adds its half-chain and
   switch junction to each source node. Transistors then gave 16.1 dB and 7.6 ps.

Binary arrays and the first stage alone
---------------------------------------

Delay steps at the fast corner
   Cause: the first binary arrays, fitted at the slow corner alone, gave 8.7 ps of delay step at
   ss but 14.5 ps at tt and 19.5 ps at ff (``signoff sim signoff/rx.toml ctle_ac --corner C``).
   Conductance-binary legs move the zero by the same amount at every code step, so the step is
   largest at the top codes, and at ff the zeros sit higher and the pole no longer offsets them.
   The model at the ff stage values gave 20.3 ps. Fix: ``eqdesign --check-stage`` holds the
   delay step at the tt and ff stage files too, at 12 ps. Transistors then gave 9.47 ps worst.

Stage 2 boost below the model at a large Rs
   Cause: arrays with an 839 Ω top-code Rs and a small Cs in stage 2 read 8.29 dB in the model
   but 7.03 and 6.44 dB on transistors at ss. The stage model left out the input pair's body
   and output conductance and the tails' output conductance, which shunts 13 % of an 839 Ω
   degeneration. Fix: the model carries all three from ``ctle_ac_stage``, and the same arrays
   then read 7.35 dB.

Gain at 1 GHz lost at the top codes
   Cause: with the check corners, a fit on ISI alone chose 640 and 560 Ω top-code Rs with small
   Cs, and the top code's gain at 1 GHz fell to 12.7 dB against 20.8 dB for the first lane's
   arrays (model). Fix: ``--min-gain-db 17`` holds the gain at 1 GHz of every code, and the
   arrays now give 17.8 dB or more.

Rounding moved the base by a third
   Cause: the ±3 search changed the count of base legs with their length fixed, which moves the
   top-code Rs by a third or a half. When plain rounding sat just outside a limit, such a
   candidate won and the Rs error against the fit reached 150 %. Fix: a new base count takes
   the unit length (or capacitor side) that keeps the base's value.

Base leg count ran away
   Cause: the loop that fits the base legs' unit length into its range stepped the count the
   wrong way and stopped at 2^31 legs, which made stage 1's base 3 Ω. Fix: fewer legs when the
   unit would be too long, more when too short.

Free fit far from any binary array
   Cause: the joint free fit put stage 1's top-code Rs at its 5 kΩ bound and stage 2's code-0 Rs
   at 6 Ω, and the projection onto binary arrays started the array fit far from a good one.
   Fix: the array fit also starts from the generic seed and keeps the lower merit.

First stage's load grew with the new arrays
   Cause: stage 2's capacitor array now grows with the code, so at the top code its sources are
   grounded at 1 GHz and its input pair's Cgs is no longer bootstrapped. Stage 1's load rose
   from 145 to 179 fF and its output pole to 2.92 GHz at ss, under the 3 GHz budget
   (``signoff sim signoff/rx.toml ctle_ac_stage --corner ss_105C_1v71 --schematic``). Fix: the
   stage files were measured again with the new arrays and the arrays refitted; the pole stays
   a budget miss in ``signoff/pending``.

No figure from the first stage's bench
   Cause: ``ctle1_ac`` kept its gains in vectors made with ``let x = 0`` and set ``x[0]`` from
   later plots, and ngspice refused to index a scalar, so the row read "not measured". Fix: the
   figures are kept as variables between analyses.

CTLE
----

Output common mode out of its window with a fixed tail
   Cause: the load resistor spreads +18 % to -18 % over the corners, and with the 5 % supply no
   single drop fits the 1.10 to 1.45 V window. Fix: a replica loop sets the tail so that a 1/40
   replica of a load drops 3/11 of vdd.

Replica reads high
   Cause: the tails run at 0.25 to 0.45 V Vds against the replica's 0.45 to 0.86 V, so the replica
   carries more current per width and the output CM was 30 to 45 mV high. Fix: the replica
   resistor is 6 % below 40 loads (out1_cm 1.3105 V at tt against 1.309 V targeted).

Stage 1 output pole at 2.4 GHz at ss
   Cause: a 120 um input pair and 80 um cascodes put 236 fF on the output. Fix: 90 um and 40 um,
   148 fF and 3.5 GHz (``ctle_ac_stage`` at ss).

Error amplifier starved at ss and -40 C
   Cause: with its PMOS inputs at 0.47 V the tail went into triode and gave 3.9 uA a side
   instead of 12 uA. Fix: the amplifier compares at half the replica drop.

Second transient after alter
   Cause: a second transient after ``alter`` crashes ngspice once the channel's T-lines hold
   history. Fix: ``alterparam`` and ``reset``.

VGA, bias and termination
-------------------------

Termination spread
   Cause: the high-resistance poly moves about 14 % at the resistor corners and its temperature
   coefficient adds about 3.5 %, so the termination is 116.8 ohm at ss and 84.2 ohm at ff against
   the plan's 100 ohm and 10 %. No fix inside the block's ports; a trim input is needed and is not
   built.

Bias mirror accuracy
   Cause: pfet_01v8 at L = 1 um needs 1.1 to 1.28 V of Vsg, so the output sinks sat 0.4 V lower
   than the input diode and the outputs ran 1.8 to 4 % low. Fix: 4 um sinks, 1.2 to 2.5 % low.
   A self-biased NMOS cascode gained nothing, because its bottom devices sat in triode.

VGA common mode with a fixed tail
   Cause: the load drop would have to be at most 0.517 V at ss and at least 0.537 V at ff.
   Fix: a replica tail that makes the drop 0.28 vdd.

VGA swing ceiling overshoot
   Cause: a 256 um, L = 1 um tail raised the swing to 485 to 498 mVppd at 3.2 Vppd input, because
   the larger source node pumps current. Fix: a 128 um, L = 0.5 um tail.

Miller-cancelling dummies
   Cause: dummies raised the VGA input capacitance from 242 to 249 fF, because Cgs dominates.
   Fix: dummies removed and the pair cut from 160 to 120 um, at 0.55 dB of gain.

Slicer and threshold DAC
------------------------

Capacitive trim step too fine
   Cause: the internal nodes move the offset about 27 mV per fF, so a 2 mV step needs about
   0.07 fF. Fix: trim by conductance.

Long-channel trim devices as capacitors
   Cause: a 0.42/8 um device with its gate at vdd loads the drain node, giving about 40 mV of
   offset whatever its length. Fix: dropped.

Trim device charging the shared tail
   Cause: a trim device with its gate at vdd charged the shared tail node during precharge, giving
   90 mV or more of offset. Fix: a separate source path.

Hysteresis from the SR latch
   Cause: the q pull-ups were gated straight from the latch nodes, so the held state fed back and
   gave a history-dependent offset and non-monotonic trim steps. Fix: isolation inverters.

Untrimmed offset of 30 mV, then 13 mV sigma
   Cause: the latch NMOS mismatch reaches the input almost 1 to 1, because the threshold and trim
   paths add current that carries no signal. Fix: latch NMOS 3/0.3 um, input pair 8/0.3 um and
   the other sizes from a threshold-sensitivity scan.

Trim range collapse at ff and 1.45 V
   Cause: with the clocked switch below the trim device, the trim leg started late.
   Fix: the switch is on top, so the array starts each evaluation at vss.

Threshold gain of 0.10 at ff
   Cause: slow 9/0.3 um threshold tails. Fix: 7/0.15 um tails.

Clock path
----------

Clock path too slow
   Cause: a NAND-NAND select (116 ps) and two output stages gave 780 ps at tt at code 16.
   Fix: the select is merged into a starved AOI22, with one inverter each in the PI output and
   the clock buffer.

Starved ramps too slow at ss
   Cause: the slow nodes swung only 0.12 to 1.40 V, with about 130 fF at 400 uA.
   Fix: more ramp current and lighter unit loading.

Falling ramp from a supply-dependent level
   Cause: the pfet-starved rising ramp lost headroom behind two series switches and stopped near
   1.55 V, which also gave a false push figure of -1.8 ps. Fix: the rising ramp is a plain pfet
   network and only the sampling (falling) ramp is starved.

Supply push over the limit at ss
   Cause: CMOS stages moved about 5 % of their delay per 50 mV at ss against the plan's 2.2 %,
   and the starved ramp compensated less than expected. The path pushed 17.4 ps. Slowing the ramp
   made it worse (15.8 ps). Fix: larger clkin and clkbuf, a 1.68 um unit pfet and a faster ramp,
   418 ps and 14.1 ps (``signoff sim signoff/rx.toml pi_supply --corner ss_105C_1v71``).

Supply push at data PI codes other than 0
   Cause: ``pi_supply`` timed the data PI at code 0 alone and loaded the clock buffer with 30 fF
   estimates for each slicer clock pin. Rewritten to step the data PI through ten codes (every
   16th, 72 and 105) on the lane's own clock loads, with the PI and buffer bias through the bias
   block, the bench showed the clock path of tree 43d6e96 pushing 9.64 to 17.15 ps at
   ss_105C_1v71 (the worst of ck_d, ck_d_b and ck_m at each code), worst at code 72 and 13.87 ps
   at code 0, and 17.91 to 26.25 ps at ss, −40 °C, worst at code 72 (runs of the new
   ``pi_supply`` on a copy of tree 43d6e96). An enabled mixer unit took its pfet gate to 0 V, so
   that pfet's resistance followed the supply, and how much of the mix node's rise it sets
   depends on the code: with the gate's low level from an ideal source at vdd − 1.4 V on a copy
   of the tree, codes 16, 72 and 105 pushed 6.5, 11.6 and 12.6 ps. The attempts below ran on
   copies of the tree with an earlier form of the bench, whose windows were two periods long and
   whose slicer inputs sat 10 mV apart, at ss_105C_1v71 (transistors, schematic).

   .. list-table::
      :header-rows: 1

      * - Change
        - Push
        - Kept
      * - 1: a regulated rail for the PIs and clkin (series pfet mirror, pfet shunt, nfet-diode
          reference)
        - 4.2 ps at code 72 with an ideal rail
        - no: the PI as built needs 1.55 V at ss, and the rail took 20 to 40 ns to start from
          the operating point, with 45 ps of clock drift, which every bench and model deck
          would have to wait out
      * - 2: unit enable pfets twice as wide
        - 13.2, 15.4 and 14.7 ps at codes 0, 72 and 105
        - no: codes 16 and 48 stopped toggling; three times as wide broke more mid codes
      * - 2: enable pfets 1.5 times as wide and a clock buffer of 32 / 16 um
        - 16.6 ps at code 72
        - no
      * - 3: a bias-set pfet current source in each unit stack
        - 10.6 to 11.9 ps in one sizing, −10 to −55 ps in others
        - no: the push swung with the bias node and the headroom
      * - 3: a mixer whose nfets drive without contention
        - 16.5 and 20 ps
        - no
      * - 3: a PI output stage with a stronger nfet (4 / 12 and 5 / 10 um)
        - 6 to 10 ps
        - no: ck_d's low phase fell to 134 to 186 ps
      * - 4: the enable pfets' gates low at vlow, a rail a fixed depth below vdd, with 1.8 pF
          to vdd
        - up to 16.5 ps
        - no: a code change kicked vlow by 40 mV, which relaxed over about 25 ns
      * - 4: the same with 9 pF to vdd
        - 13.6 ps worst, at code 64
        - yes, changed as the notes below say

   Fix: an enabled unit's pfet takes its gate to vlow, which a pfet diode and a resistor hold a
   fixed depth below vdd (1.21 V at ss and 105 °C), and the nfet enables keep full-swing gates.
   ``signoff sim signoff/rx.toml pi_supply --corner ss_105C_1v71`` gives 14.48 ps, worst at code
   96 on a rising step (13.94 ps falling), and the same at −40 °C 20.45 ps at code 96, which stays
   in signoff/pending (Crossed corners, supply push).

Enable rail too soft for a code sweep
   Cause: the first rail ran its diode and 9 kΩ at the PI's bias current of 50 µA, which left
   vlow about 10 kΩ from its level. Every code step pulls one enable gate from vdd down into
   vlow, and a sweep adds that charge up: in a copy of ``pi_codes``, which moves a code every
   2 ns, vlow rose 13 mV in 80 ns at ss and was still rising, and the model's clock deck moves
   two codes a nanosecond. ``pi_codes`` on that rail read the step from code 127 to code 0, then
   timed against code 0 at the start of the run, as −0.48, −0.92 and −1.18 LSB at ss, tt and ff.
   Eight times the current through a resistor an eighth as large (about 1.3 kΩ) held a sweep
   of a code every 2 ns to 3.8 mV and one every 0.5 ns to 13.6 mV, but the push rose to
   14.56 ps, and the step from 127 to 0 still read −0.13 and −0.62 LSB at ss and tt. The same
   rail with 1.8 pF in place of 9 pF pushed 15.64 ps, worst on rising steps. Fix: sixteen times
   the current, about 0.7 kΩ, with 9 pF (14.48 ps above). vlow still dips by 18 mV when the
   clocks start from the operating point and takes about 35 ns to return (same copy of
   ``pi_codes``, ss); the PI timing benches start their clocks that way.

A disabled nfet enable partly on
   Cause: on the first rail the nfet enables also took their gates from the vlow-based drivers,
   so a disabled one sat at vlow: at ff, 105 °C and 1.89 V (0.81 V) a disabled stack conducted
   12 µA against 120 µA for an enabled one (DC, one stack). Fix: the nfet enables take the
   weight line and its complement at full swing.

Subcircuit ports past the 100th
   Cause: with the nfet enables on their own lines, one mixer took 133 ports, and no clock
   toggled in any PI bench, with no warning: the units' vdd was left unconnected. ngspice 45
   reads the ports of a subcircuit past its 100th wrongly when the deck defines a parameter of
   the same name, as every bench does with vdd; a test deck with 101 ports and ``.param vdd``
   lost its vdd, and 100 ports worked. Fix: each mixer is two halves of 16 units, 69 ports each.

Step from code 127 to code 0 timed against the start of the run
   Cause: ``pi_codes`` took the last step as code 0's phase at the start of the run, one period
   on, less code 127's phase 250 ns later, so any drift of the clock path over the run landed in
   that one step. Tree 43d6e96's own deck read it as 0.19, −0.24 and −0.43 LSB at ss, tt and ff.
   Fix: the sweep comes back to code 0 after code 127 and times that step like every other,
   and the deck prints the drift (``sweep_drift_ps``, code 0 at the end less code 0 at the start).
   On tree 43d6e96's clock path the deck now gives a smallest step of 0.47, 0.29 and 0.22 LSB at
   ss, tt and ff with 2.3, 4.2 and 5.2 ps of drift; with the enable rail 0.41, 0.22 and 0.08 LSB
   with 4.9, 7.1 and 9.2 ps (``signoff sim signoff/rx.toml pi_codes --corner C``, transistors,
   schematic). The difference, 2.6 to 4.0 ps, is likely vlow's return after the clocks start
   from the operating point (Enable rail too soft for a code sweep), not separated further; the
   drift still reaches the INL of the codes timed early in the run.

Rise at a window's start read as missing
   Cause: ``pi_supply`` at ss, −40 °C and 1.89 V stopped with two clock rises missing from their
   windows. A rise within a print step or two of a measure's start reads as before it or is
   passed over for the next one, so a code whose phase sits at the whole nanosecond failed the
   bench's check of one rise per window, and in the last slot the next rise lies past the end
   of the run. Fix: each search opens 20 ps before its window and accepts a rise up to 20 ps
   either side of one period from there; the bench's own check
   (``benches/pi_supply_check.py``) holds a case with ck_d rising half a picosecond before
   every first window.

Last code's edge after the end of pi_codes
   Cause: with the enable rail the PI is about 40 ps slower, and code 127's ckb rise fell after
   the deck's end. Fix: the deck runs 2 ns longer.

Supply push read before the enable rail settled
   Cause: ``pi_supply`` read each edge 2 ns after its supply step, while vlow's depth, held by
   the 9 pF for the first nanoseconds only, went on falling for some 50 ns. The rail's sink has
   its drain at vlow, 0.40 to 0.44 V at ss and 105 °C, and loses current as vdd falls, and the
   bias block's nbias falls 0.57 mV with a 50 mV step as well: at DC the fall took 8.1 mV off the
   depth, 5.9 mV of it through the sink's drain. On an experiment deck with the bench's clock
   path and loads (data PI code 96, a 1 ns fall 40 ns after the start, each edge timed against
   the same run with no fall) ck_d_b moved 14.29 ps 2 ns after the fall and 15.25 ps 50 ns after
   it. Fix of the bench: ``pi_supply`` keeps its ten-code screen and reads its three worst codes
   again, each in a run of its own from the operating point, 50 ns after a fall and 50 ns after
   the rise that follows, once the clocks' start from rest has died out (``benches/pi_supply.sh``).
   It reads 15.28 ps at code 96, where the screen reads 14.48 ps (``signoff sim signoff/rx.toml
   pi_supply --corner ss_105C_1v71``). The circuit changes below ran on the experiment deck
   first, transistors, schematic.

   .. list-table::
      :header-rows: 1

      * - Change
        - ck_d_b at code 96, 2 ns and 50 ns after the fall
        - Kept
      * - 1: a self-cascode sink, 4.2 / 0.5 µm under 64 / 1 µm, both gates on nbias
        - 15.43 and 14.87 ps, still falling
        - no: at DC the depth moved 2.8 mV, but the upper device's gate-drain capacitance carried
          the rail's step into nbias (3.4 mV against 1.6 mV), which moved the ramps and the sink
          for some 50 ns, and at ss and −40 °C the sink had 0.19 V less headroom
      * - 2: the same with a 4.5 µm lower device and a 9 µm resistor
        - 15.52 and 14.91 ps, still falling
        - no, as above
      * - 3: a 4 / 1 µm pfet with its gate at vss feeding vlow about 70 µA that follow vdd, with a
          10.5 µm resistor (4.5 µm wide: 14.14 and 14.10 ps)
        - 14.16 and 14.25 ps
        - no, see below

   The third change takes off the rail about as much current as the sink loses when vdd falls,
   so at DC a 50 mV fall moved the depth by 2.4 mV at ss and 105 °C and 10.2 mV at ss and −40 °C
   (8.1 and 14.9 mV before). Through the bench it read 14.30 ps settled at code 96, 8.28 to
   14.30 ps at all ten screened codes (``make pi-supply-settled``) and 21.14 ps at ss and −40 °C
   (22.06 ps before), with PI DNL 1.25 / 0.73 / 2.16 LSB at tt / ss / ff and every ``pi_step``
   run clean. But it lowered the depth at ff and −40 °C by 30 mV, and in the ``.ci/run`` of tree
   8112e7a the model's clock deck at ff read code 127 at 1000.07 ps after code 0, past a full
   period (999.07 and 998.26 ps at tt and ss), so ``tristeq_model`` refused the parameter file
   and the lane's training and the model's jitter tolerance gave no value at ff. A change that
   breaks a met row is not kept. Fix: none; ``pi_supply_push`` stays in signoff/pending at
   15.28 ps. The deck's code sweep starts 9 ns after the clocks, well inside vlow's start-up
   recovery of about 45 ns, which is where a next attempt would look first.

Edge times rounded by meas past 100 ns
   Cause: a first run of the settled deck read every shift in steps of 0.1 ps, because meas
   keeps a time to seven digits and ``$&`` writes a vector to six, so the second search for a
   rise started up to 0.5 ps from where the deck took it to start (known-answer cases off by
   0.3 ps). Fix: both pi_supply decks time the second search as a trig/targ delay from a whole
   picosecond, and the check's ideal clocks have 80 ps edges, which a 10 ps step interpolates to
   0.01 ps (``python3 benches/pi_supply_check.py``, 12 of 12).

Settled decks out of memory
   Cause: each settled deck holds about 2 GB in ngspice, and four pi_supply runs at once with
   three settled decks each, beside three pi_codes runs, filled the machine's 23 GB; the kernel
   killed four ngspice runs. Fix: ``benches/pi_supply.sh`` runs two settled decks at a time
   (``PI_SUPPLY_JOBS``), and the bench may take 60 minutes, because a crossing run with one
   deck at a time on a loaded machine passed 40 (ff_n40C_1v89_rchigh, not rerun).

Divider and demux
-----------------

Sample clock delay too long
   Cause: three inverters with 0.5 um channels delayed the demux's sample clock by 716 ps
   instead of about 200 ps. Fix: one minimum inverter and two clock drivers, 194 ps at tt.

Launch edge at the edge of its window
   Cause: the divider toggled on falling ck and the demux had a five-stage launch clock, so the
   launch edge came 733 ps after ck_d rose and left 39 ps of hold at tt. Fix: the divider runs on
   rising ck with a stronger ck250 driver and one launch inverter, resized to centre the edge over
   ss and ff (219 ps setup, 238 ps hold at tt).

Measure names hiding nodes
   Cause: a measure result named like a node (``src0``) hid ``v(src0)``, so later reads failed.
   Fix: renamed results.

A measure that finds no edge voids the run
   Cause: a ``when`` measure on an output holding its value found nothing, and signoff dropped the
   run at ss and ff. Fix: look for an edge only where the window shows a swing.

Lane with trained codes
-----------------------

Runs below are ``signoff sim signoff/rx.toml lane --corner C`` (block parameters and the
transistor lane on transistors, training and the comparison on the model).

Operating point fails at ff with the trained codes
   Cause: in the ``.ci/run`` of this tree the ff lane, at the codes trained there (CTLE 14, PI
   103), found no DC operating point (gmin and source stepping both failed) and fell back to
   ngspice's transient operating point. Its transistor run then took over 50 CPU minutes, where
   the ff lane on the first arrays with the hand-chosen codes had converged directly and taken 16.
   The tt and ss lanes of the same run converged directly. Fix: see the next note.

Operating point seeded from 27 C
   Cause: the ff lane failed to converge at every code tried (CTLE 14 and 15, PI 32 and 103,
   thresholds at 0), while the same deck converged through gmin stepping with the ff models at
   27 C and directly at -40 C with behavioural stand-ins for both CTLE stages. Source stepping also
   succeeded with stand-ins for the bias block or for the divider, demux and slicers, so the cold
   ff front end with the new arrays leaves Newton's method with too little margin from a cold
   start. Nodesets at the common-mode nodes, a 1 GOhm keeper on every switched capacitor plate,
   rshunt=1e12, 1000 iterations or 50 explicit gmin and source steps did not help, and a
   transient operating point cannot settle the 100 nF coupling capacitors. Fix: the bench solves
   the same circuit at 27 C first and passes every node voltage to the corner's run as
   ``.nodeset``, and the -40 C operating point then converges directly (about 25 CPU s).
   Runs: operating-point decks cut from ``signoff sim signoff/rx.toml lane --corner
   ff_n40C_1v89``.

Parameter run's CPU time lost
   Cause: the bench timed ``benches/model_params.sh`` in a subshell with its own redirections, and
   bash wrote the time report into the subshell's error file, so the bench found no CPU time and
   stopped after the 341 CPU s of decks at tt. Fix: the script runs under ``bash -c`` and the
   report goes to its own file.

Sampling instant earlier in the transistors than in the model
   Cause: with the trained codes at tt (PI 39), the transistor lane sampled 15.7 ps earlier in its
   eye than the model in its own (``phase_error_ps``). ck_d rose 5.7 ps earlier after ck_i than
   the clock path deck's ``clock_delay_ps`` and ``pi_phase_ps`` give (653.4 against 659.1 ps).
   The deck runs on a clean rail with 15 ps steps and reltol 3e-3, the lane on the package's
   rippling supply with the trapezoidal rule and trtol=12, which moved ck_d by up to 4 ps in the
   cost study above; which of these sets the 5.7 ps has not been run apart. The other 10 ps is
   the data path: the transistors' eye centre lies about 10 ps later than the model's. The sampling margin differs
   by 12.3 % mostly for this reason, within the 20 % limit. Fix: none yet.

Trained codes at ss sample at the eye's edge
   Cause: at ss_105C_1v71 the logic trained to CTLE 4 and PI 66 and reported itself locked with
   no failure, but in the model that phase sits 5.9 ps from the eye's right edge (2529 checker
   errors in 1,048,384 bits, error estimate 4.9e-2). The transistor lane ran at those codes and
   sampled 16.4 ps from the right edge, with 1 error in 127 bits, so ``prbs_errors`` misses at ss.
   The relative margin error is 55.5 % there (16.36 ps against the model's 7.28 ps), over the
   20 % limit, though the 9 ps difference is smaller than at tt. The rerun with the seeded
   operating point gave the same codes, 1 error, 16.35 ps against 6.48 ps (60.37 %). This is the
   CDR's lock point near an eye edge that the design review records (item 12). Fix: the edge
   detector (Lock point on the measured tt set, attempts 2 and 3). The lane at ss then trained to
   CTLE 13 and PI 92 and gave 0 errors in 127 bits with 176.25 ps of margin against the model's
   184.21 ps (4.52 %), and with the bisecting step search to CTLE 11 and PI 98, 0 errors, 158.90
   ps against 188.53 ps (18.65 %).

Model's eye position
--------------------

The lane bench's ``model_margin_agreement`` row compares the sampling margin of the transistor lane
with the model's at the same bits, codes and ck_i edge. With the extracted first stage at
ss_105C_1v71 it missed (run ``/work/runs/lead/ext/lane_ss_105C_1v71``): transistors 148.75 ps (left
148.75, right 254.19, centre offset 52.72 ps), model 180.86 ps (left 180.86, right 237.85, centre
offset 28.49 ps), 21.59 %, with ``phase_error_ps`` -24.23 and ``clock_edge_error_ps`` -5.15 at CTLE
10 and PI 101. At tt_27C_1v80 (``/work/runs/lead/ext/lane_tt_27C_1v80``) it gave 13.49 % at CTLE 11
and PI 105. The causes were looked for with block decks on the ss run's netlists (transistors,
extracted first stage), never by fitting the model to the lane run that the row judges. Both fixes
below are kept, and with them the row reads 10.96 % at ss and 0.02 % at tt.

Receiver loading missing from the front-end response (attempt 1)
   Cause: the model's channel gives the voltage that an ideal 50 ohm load would see at the pads,
   but ``front_end.sp`` took the response from the real pads. The receiver's loading of the line
   (termination near 58 ohm a side at ss, ESD, input gates, wiring and the extracted stage's
   parasitics) was therefore in neither. At code 10 it is 0.65 dB and 8.7 to 10.1 ps of group delay
   from 100 MHz to 3 GHz. Fix: the deck drives a reference branch (the same source, line resistance
   and coupling into an ideal 50 ohm a side) beside the receiver and takes ``fe_code`` against its
   pads. The file format is unchanged. Run: ``signoff sim signoff/rx.toml lane --corner
   ss_105C_1v71``, kept in ``/work/runs/mdelay/lane_ss_attempt1``. The model trained to the same
   codes except PI 102 and the monitor's PI 6. Transistors 154.23 ps (left 154.23, right 249.27,
   centre offset 47.52 ps), model 178.45 ps (centre offset 31.06 ps), 15.70 %, which meets the row;
   ``phase_error_ps`` -16.46, ``clock_edge_error_ps`` -6.15 (ck_d 180.80 ps after ck_i in the lane,
   186.95 ps in the model), ``model_eye_error_pct`` 1.99 (1.96 before). At tt (kept in
   ``/work/runs/mdelay/lane_tt_attempt1``) the codes became CTLE 12 and PI 103, transistors 163.40
   ps, model 168.04 ps, 2.84 %, ``phase_error_ps`` -2.07, ``clock_edge_error_ps`` 0.43.

Limiting front end delays the crossings after long runs (measured, not fixed)
   Cause: a transient of the front-end deck at code 10 with static slicers, driven by a PRBS7 (seed
   0x35, tanh edges) through the 14 dB channel's ladder, moved the slicer input's zero crossings at
   the full 800 mVppd against the same run at 2 % of it (the response the model's Wiener structure
   keeps, since its compression moves no crossing). The shift grows with the run of equal bits
   before the transition:

   ==================  ========  ========  ========  ========  ========
   Run before edge     1 bit     2 bits    3 bits    4 bits    5 or more
   ==================  ========  ========  ========  ========  ========
   ctle1 output        +1.2 ps   +2.8 ps   +5.1 ps   +5.5 ps   +7.5 ps
   ctle2 output        -1.6 ps   +3.7 ps   +8.9 ps   +9.6 ps   +14.2 ps
   slicer input        -3.3 ps   +2.1 ps   +7.4 ps   +7.9 ps   +12.3 ps
   ==================  ========  ========  ========  ========  ========

   The crossings' spread at the slicer input widened from 59.1 to 74.6 ps, its late edge moving 13
   ps and its early edge 2 ps, so the transistor eye is narrower and lies later than the model's.
   At large signal the stages equalise less than at small signal, which a linear response followed
   by one static curve cannot express. Fix: none; it needs the compression split between the stages
   with filtering after it, which the pulse-table structure does not allow. Runs: decks in
   ``/work/runs/mdelay/exp`` on the netlists of run /work/runs/lead/ext/lane_ss_105C_1v71.

Slicers held static in the AC deck (measured, no effect)
   Cause examined: the AC deck holds two slicers' clocks high and two low, where the lane clocks
   them (kickback, dynamic input capacitance). The same transient with the slicers clocked at 1 GHz
   moved the crossings by 0.6 ps on average (largest 1.3 ps) against static slicers. Fix: none
   needed. Run: as above.

Clock-path loads estimated too heavy (attempt 2)
   Cause: ``clock_delay_ps`` and ``pi_phase_ps`` came from a code sweep with capacitors for the
   clock pins, each slicer's holding the charge that the slicer deck measured on a rising edge and
   10 fF for each demux and the divider. Holding code 102 static on the deck's clean rail gave ck_d
   188.0 ps after ck_i, 1.1 ps later than the sweep (code 101: 1.2 ps). With the lane's own blocks
   in place of the estimates ck_d came 10.6 ps earlier (177.4 ps): the divider and demuxes 6.5 ps,
   the three slicers 4.1 ps, and the real monitor PI moved it by 0.2 ps the other way, so its 30 fF
   estimate stays. Adding the package, the neighbours' pulses, the front end's current as a
   constant load, the decap and the bias block on the die rail moved the edge over 173.0 to 184.2
   ps within a word (178.9 ps on average, 177.3 ps at the lane's measured edge, 180.8 ps in the
   lane at attempt 1's codes). The lane's integration settings (trap, trtol=12, 20 ps steps) moved
   the static edge by 0.5 ps only. Fix: the clock deck carries the lane's three slicers on ck_d and
   ck_d_b, its divider and four demuxes. Its CPU time rose from 195 to 440 s at ss. Runs: static
   decks in ``/work/runs/mdelay/exp`` on the netlists of run /work/runs/lead/ext/lane_ss_105C_1v71,
   then ``signoff sim signoff/rx.toml lane --corner ss_105C_1v71 --out /work/runs/mdelay/lane_ss``.
   ``clock_delay_ps`` fell from 436.77 to 426.17 ps. The model trained to CTLE 9 and PI 105
   (monitor PI 9). Transistors 151.75 ps (left 151.75, right 231.87, centre offset 40.06 ps), model
   168.38 ps (centre offset 33.40 ps), 10.96 %; ``phase_error_ps`` -6.66, ``clock_edge_error_ps``
   +4.44 (201.90 ps in the lane, 197.46 ps in the model), ``model_eye_error_pct`` 1.77. At tt
   (``--out /work/runs/mdelay/lane_tt``) ``clock_delay_ps`` fell from 369.9 to 361.1 ps, the codes
   were CTLE 12 and PI 106, transistors 192.24 ps, model 192.20 ps, 0.02 %, ``phase_error_ps``
   +3.28, ``clock_edge_error_ps`` +4.45, ``model_eye_error_pct`` 3.17. The clock edge now lies 4.4
   ps early in the model at both corners. The static decks put 1.5 ps of that on the die rail on
   average, with 11 ps of ripple over a word, and the rest was not run apart. The deck keeps its
   clean rail, because the model adds the ripple at each edge itself and the supply push is
   measured with a step of that rail.

Model bench past its time-out
   Cause: with the clock deck carrying the lane's slicers, divider and demuxes, the model bench's
   block decks take 514 to 613 CPU s (the clock deck 422 to 494 s), and on a machine shared by
   nine runs the tt and ff benches did not finish within the bench's 12 minutes in
   ``signoff/rx.toml``. Fix: the bench's time-out is 30 minutes. The CPU budget is tracked in
   ``signoff/pending`` (model_params_cpu). Runs: ``signoff sim signoff/rx.toml model --corner C``,
   after which the three corners read 0.575, 0.550 and 0.575 UIpp.

Lane logic
----------

Word-to-weights path too long for the word clock
   Cause: the first logic computed the vote, added it and the integral word to the phase, and
   decoded the new code in one chain. Mapped to sky130_fd_sc_hd at ss_100C_1v60 and timed with
   ideal clocks and no wires, the path from the word register to the monitor PI's weights took
   32 ns against 16 ns. Fix: the CDR forms the next phase and target for each of the three votes
   from registers, the encoders decode the codes one step either side ahead, and the vote only
   picks among them; the popcounts are balanced trees and the checker counts a registered
   mismatch. The same estimate, with ABC's buffering and sizing, then gave 2.55 ns of slack.
   Run: Yosys and OpenSTA by hand before placement, not a sign-off figure.

Scan points counted twice
   Cause: the read of SCAN_COUNT acknowledged the point one clock later, so a read of SCAN_POINT
   right after it still showed the old ready flag, and the stand-in's scan read 250 points of a
   125-point grid. Fix: the acknowledge leaves the point on the edge that captures the count.
   Run: ``sh tests/logic/standin.sh scan``.

dLev count wrapped at a full word
   Cause: rewriting the dLev loop's count as twice the ones less the data-1 bits put a count of
   16 into a 6-bit signed sum, where 32 reads as -32, so a word of sixteen errors above dLev moved
   the threshold down. Fix: a 7-bit sum. Run: ``sh tests/logic/unit.sh tb_mm_dlev``.

A latch that synthesis did not report
   Cause: Yosys with read_slang turns a latch in always_comb into a combinational loop, not a
   latch cell, so counting latch cells alone passed a planted latch. Fix: the lint also runs
   Yosys's check and counts its logic loops as latches. Run: ``sh tests/logic/lint_planted.sh``.

Phase wander on the stand-in lane
   Cause: the stand-in's first pulse was cos² one UI wide each side, whose neighbouring cursors
   have no slope at the sampling point, so the Mueller-Muller votes carried no phase near lock
   and the PI code wandered 13 codes peak to peak about its ramp. Fix: a Gaussian pulse in the
   stand-in, 5 to 7 codes. Run: ``sh tests/logic/standin.sh``.

Logic bench
-----------

Runs below are ``bash benches/logic.sh`` (rx_logic on the model) on the made-up parameter set in
``tests/cases/model/params_example.txt`` unless said otherwise.

Lock point wanders to the eye's edges
   Cause: with the front end limiting, the Mueller-Muller votes carry little phase over the eye's
   flat top. Training locked in every run, but the data phase wandered 14 to 43 codes peak to
   peak about its ramp and sat 5.6 to 13.8 codes from an edge of the model eye in eight of nine
   runs at −200, 0 and +200 ppm on 4, 9 and 14 dB, against 17 (design review, item 12). On the
   linear made-up set 14 dB held 20 to 30 codes from both edges, but 4 and 9 dB still came 5.7 to
   16.2 codes from an edge. A one-off calculation on the pulse tables put the point where the two
   neighbouring cursors balance at about 75 to 105 ps into the bit on 4 dB at CTLE codes 3 and 8,
   near the eye's left edge. Fix: the edge detector below (attempt 2 of "Lock point on the measured
   tt set"). Run: case lock.

Step search picks from a wandering lock point
   Cause: each code is scored by the narrower side of the monitor's walk from wherever the CDR
   sits, so with the wander above the scores jump between neighbouring codes (1 and 32 on 4 dB),
   and on 14 dB the pick opened 324 to 392 ps against the widest 416 ps. Fix: partly, attempt 3
   of "Lock point on the measured tt set" and the bisection of "Step search on the measured tt
   set" below. Run: case step_search.

Errors under 0.3 UIpp of jitter at 200 ppm
   Cause: trained with the jitter on, the 14 dB link chose CTLE code 6 (287 ps model eye against
   416 ps at code 13) and sat 10 codes off the centre of the scan's open region; the checker
   counted 379 errors in 1.0 million bits without a scan and 1174 in 4.5 million during it, so the
   scan itself does not disturb the link. Fix: the edge detector and the scan's centring between
   points below; the case passes on the measured tt set. Run: case eye_scan.

Quadrant crossings expected the wrong way
   Cause: the bench's first case 7 expected the code to walk up at +200 ppm, but a faster far end
   needs an earlier edge, so the code walks down. Fix: the case expects the ramp's own direction.

Lock point averaged across a crossing
   Cause: with the vote's sign reversed in a copy the data samples sat on a crossing, split at
   ±250 ps from the eye's centre, and their plain mean read as a centred lock. Fix: a circular
   mean round the UI, with a known answer in ``logic_bench_measure``.

Open region broken by the link's own errors
   Cause: on the scan with jitter the data slicer's errors put 1 to 9 counts at points inside the
   eye, so an open limit of 4 counts of 4096 split the open region at the data phase itself. Fix:
   the limit is 1 % of the samples counted, which the eye's edges pass and those errors do not.

Monitor offset read back too early
   Cause: the bench read the monitor offset 16 words after the scan, but the monitor PI returns
   from +32 codes at one code a word. Fix: 64 words.

Lock point on the measured tt set
   Runs in this entry are on ``tests/cases/model/params_tt_measured.txt`` (blocks measured on
   transistors at tt, everything else model) or on what-if sets that
   ``tests/cases/model/make_params_whatif.py`` derives from it by changing the front end alone
   (``params_whatif_atten12.txt``, ``params_whatif_atten24.txt`` and
   ``params_whatif_vga_clip4.txt`` beside it).
   Lock distances are case lock's worst quarter, in PI codes, with the bench's frame fixed ("Model
   eye in another frame than the samples" below). Jitter tolerance is
   ``tristeq_model --loss 14 --jtol 4,9,14``, as the model bench runs it.

   Cause: on the measured set the logic bench missed 4 of 8 cases (step_search, lock, eye_scan,
   quadrants), the lock point came as close as 0.2 codes to an edge, and jitter tolerance read
   0.000 UIpp (0.000 on 4 and 9 dB, 0.275 on 14 dB). The VGA's DC curve limits at ±129 mV and
   the cascade is 1 dB compressed at about 82 mV at every CTLE code, while the pad carries about
   ±360 mV at low frequency, so even code 15 (0 dB DC gain) would need about 13 dB less gain to
   stay linear, and code 0 about 30 dB. Over the flat top the Mueller-Muller votes carry no
   phase (design review, item 12).

   Attempt 1, a linear front end (what-if, logic unchanged). Cause tested: limiting alone.
   Result, per set (lock distance worst of the three offsets, jitter tolerance):

   ============================  ===========  ===========  ===========  =====================
   What-if set                   4 dB         9 dB         14 dB        Jitter tolerance
   ============================  ===========  ===========  ===========  =====================
   measured, unchanged           0.2 codes    6.2 codes    12.0 codes   0.000 / 0.000 / 0.275
   12 dB ahead of the front end  1.5 codes    11.7 codes   21.5 codes   0.000 / 0.225 / 0.450
   24 dB ahead of the front end  −1.1 codes   9.9 codes    3.1 codes    0.225 / 0.400 / 0.350
   VGA clip level ×4             4.7 codes    6.8 codes    22.6 codes   0.000 / 0.000 / 0.450
   ============================  ===========  ===========  ===========  =====================

   With the front end linear 14 dB locks 21.5 to 28.9 codes from both edges (the 24 dB set's
   3.1 codes came from CTLE code 7, which the search picked at 0 ppm), but 4 and 9 dB stay where
   h(−1) and h(+1) balance, off the eye's centre, as the lost first attempt had found. Making the
   front end linear needs 13 to 30 dB less gain or a VGA with three to four times the swing, and
   it still would not settle the short channels, so we did not change the circuits. Fix: none
   from this attempt.

   Attempt 2, a bang-bang edge detector. Cause addressed: no phase information on the flat top,
   and the Mueller-Muller balance point off centre. Fix: in the search's settling, the lock step
   and mission mode the monitor sits half a UI (32 codes) after data slicer 0 at threshold 0,
   and the CDR votes from its samples of the crossing (``rtl/edge_detector.sv``), with the
   Mueller-Muller vote kept for the words while the monitor slews there. Result with the search
   unchanged: jitter tolerance 0.625, 0.525 and 0.500 UIpp; quadrants passed and lock passed on
   4 and 9 dB (14 dB read 12.2 to 17.8 codes before the frame fix), but the search still picked
   from a wandering point (all nine picks missed) and during a scan the CDR fell back
   to Mueller-Muller, which pulled the phase to its own balance point: 19,323 checker errors in
   4.5 million bits during the scan with 0 before it (with the monitor offset at 36 codes).

   Attempt 3, the search and the scan on the edge detector. Fix: each search code settles on the
   edge detector, and the CDR coasts on its integral word while the monitor measures; the walks
   run at threshold 0 and score the sum of the two sides, so the score no longer depends on where
   the walk starts. The scan borrows the monitor only while a point is counted, returns it to
   the crossing between points and waits for 32 words of edge votes, and the lock detector's
   window is paused while the loop coasts (LOCKED had dropped during the scan). Result: logic
   bench 1 of 8 cases missed (step_search), lock 17.3 to 32.4 codes from each edge in all nine
   runs (the 17.3 is 14 dB at 0 ppm, where the search picked code 10), 0 checker errors in 6.3
   million bits during the scan, and jitter tolerance 0.600, 0.575 and 0.550 UIpp on 4, 9 and
   14 dB (``signoff sim signoff/rx.toml model --corner tt_27C_1v80``: the same 0.550 with the
   block parameters measured again in that run, and 0.675, 0.600 and 0.500 UIpp at ss_105C_1v71).
   Before the frame fix below the bench showed
   14 dB 14.5 codes from its right edge, and we tried edge offsets of 34, 36 and 40 codes: 36
   passed that bench but cost jitter tolerance (0.475) and put the stand-in's and the scan's
   open region 4 and 7 codes off the data phase, and 40 lost lock on 4 dB. With the frame fixed,
   32 codes (half a UI) is the right place and is kept.

   What remains: the search's pick (case step_search) missed in 6 of 9 runs, which the next
   entry takes up. Other corners and the transistor lane were not run on this change.

Step search on the measured tt set
   Runs in this entry are the logic bench on ``tests/cases/model/params_tt_measured.txt`` (model,
   with the blocks measured on transistors at tt), cases step_search and lock, one seed a run as
   the bench sets it. A pick passes when it lies within one code of the widest model eye (code 15
   on 4 dB, 13 on 9 dB, 15 on 14 dB). Before this entry 3 of 9 picks passed.

   Cause: two effects move a width counted in PI codes by more than the best codes differ. The
   monitor PI's steps at tt run from 2.4 to 17.6 ps (``pi_phase_ps``), fine in the middle of each
   quadrant and coarse at its ends. From that table, a 424 ps window spans 44 to 61 codes depending
   on where it lies on the circle, and a 389 ps window 41 to 58. At 0 ppm each CTLE code's eye sits
   still at its own place on the circle, so on 14 dB code 15 (424 ps) scored 44 and code 10 (336
   ps) 50. At ±200 ppm the CDR coasts for the whole walk (some 60 measurements of 36 words a code),
   and the integral word, caught anywhere in the bang-bang loop's swing (11 to 12 codes peak to
   peak at ±200 ppm), carries the data phase away between the right walk and the left one. On 4 dB,
   where every code is within 15.5 ps of the others, the scores then ran from 34 to 58.

   Attempt 1, the walk counted over 128 words a measurement with limits of 8 (the same
   disagreement rate). Result: 0 of 9 picks, scores of 0 to 23 at most codes, and the lock case
   missed on 14 dB at 0 ppm (11.1 codes from the left edge at code 4). The coast grows to about
   10,000 words a code and the data slicer drifts out of the eye. Not kept.

   Attempt 2, bisection with the sides in turn (kept). Each side is bisected between offset 0
   and 33, and the measurements alternate between the later and the earlier side, so each code
   needs 11 or 12 measurements and both sides are measured at about the same time. Result: 5 of
   9 picks pass. The misses are 4 dB at −200 ppm (code 4, 477.4 ps against 487.5 ps), 4 dB at
   +200 ppm (code 7, 481.2 ps), 9 dB at 0 ppm (code 10, 443.3 ps against 459.4 ps) and 14 dB at
   0 ppm (code 12, 388.9 ps against 424.4 ps). Lock sits 21.0 to 32.8 codes from each edge, the
   full bench misses only step_search, training takes 48,969 to 53,129 words (59,793 to 74,137
   before), and ``signoff sim signoff/rx.toml model --corner tt_27C_1v80`` gives jitter
   tolerance 0.625, 0.625 and 0.550 UIpp on 4, 9 and 14 dB with CTLE code 10 trained on 14 dB.

   Attempt 3, bisection over 128 words a measurement. Result: 0 of 9 picks. Even the inner eye,
   measured at offset 0 before each code's bisection, fell from 19 to as low as 7 threshold
   codes at the higher CTLE codes. We did not find why, because the same height walk held 19
   codes in attempt 4 with 128 words. Not kept.

   Attempt 4, the CDR re-centred on the edge detector before every bisection measurement, for
   as long as one measurement. Result: 2 of 9 picks with 32 words and 2 of 9 with 128 words.
   The drift within a measurement is gone, but each side now starts from a freshly centred
   phase that the loop has left anywhere in its swing, and the difference between the two
   starts enters the sum. On 4 dB the scores still ran from 50 to 61. Not kept.

   Attempt 5, attempt 2 with the CDR coasting on a running mean of its integral word (over 256
   words of tracking) instead of the word itself. Result: 3 of 9 picks, and the 4 dB scores at
   ±200 ppm narrowed to 52 to 58 and 55 to 58. The misses were 2 to 6 codes off (14 dB at 0 ppm
   again code 12), the full bench missed only step_search, and the model bench gave 0.650, 0.625
   and 0.500 UIpp with CTLE code 11 on 14 dB. With 128 words a measurement it gave 0 of 9 picks
   and the lock case missed on 14 dB, so the mean does not hold the phase over thousands of
   words either. Not kept, because it changes the CDR and the scan's coast for no better pick on
   these runs.

   Attempt 6, a pick from scores smoothed over three or five neighbouring codes, worked out
   offline with a short script on the scores of the runs before this entry and of attempts 2, 4
   and 5. Result: 1 to 5 of 9 picks, against 2 to 5 for the plain pick on the same scores. Not
   built.

   What remains: the case misses 4 of 9 picks. At 0 ppm the PI's nonlinearity decides the order
   of the best codes, and no averaging in time removes it, because the eye does not move on the
   circle. Scoring in time needs the PI's table (or a calibration of it) in the logic. We also
   think the reference is too strict on 4 and 9 dB. The bench takes the widest eye from the
   noiseless PRBS31 crossings at 0 ppm. On 4 dB every code lies within 15.5 ps of the widest and
   codes 12 to 15 within 1.0 ps, and on 9 dB codes 12 to 15 lie within 3.7 ps, less than half a
   PI step. On 4 dB code 12 (486.5 ps) is a miss against code 15 (487.5 ps), so the criterion
   asks the logic to tell apart eyes that differ by much less than one PI step (7.8 ps on
   average). A tolerance
   in time (for example within a few picoseconds of the widest eye) would be a fairer reference
   on those channels, but the criterion was left unchanged. Other corners and the transistor
   lane were not run on this change.

   Later, ``make logic-corners`` ran the whole bench on the ss and ff parameter files that the
   CI run on tree 7835f4f measured with the first stage extracted. The lock case passed at both
   (21.6 to 31.5 codes from each edge at ss, 20.2 to 32.6 at ff) and step_search missed 5 of 9
   picks at ss and 3 of 9 at ff. At ss the misses on 4 dB chose codes 5, 5 and 0 against the
   widest at code 3 (478.4 ps), and at ff code 7 against 14 on 4 dB at −200 ppm. The other six
   cases passed at both corners. On the files of tree 0cd3aa2 the misses were 6 and 4 of 9.

Model eye in another frame than the samples
   Cause: the bench's model eye placed bit k at the code-0 pulse peak, while the lane counts its
   sample times from the chosen code's crossing after its sampling origin, so the eye sat
   (sampling origin − code-0 peak) modulo a UI off the samples: −19, +33 and +85 ps on 4, 9 and
   14 dB. Lock points on 14 dB looked up to 85 ps late, the scan map stood 11 codes off the
   model's counts (404 of 528 points agreed), and the checker case placed its PI off the eye's
   centre. Fix: the model eye takes the lane's own sampling origin, and the bench stops when a
   probe of the eye and the lane's returned sample time differ by more than 0.5 ps. The scan map
   then agreed at 528 of 528 points. Run: ``bash benches/logic.sh``.

Mueller-Muller mode on the measured tt set
   Cause: the specification's sign-sign Mueller-Muller detector is now a mode (CDR_MM in the
   control register, after training), and on the limiting front end it still carries no phase over
   the eye's flat top. Trained on the edge detector and handed to Mueller-Muller for 16,384 words,
   the model's jitter tolerance reads 0.000, 0.000 and 0.000 UIpp on 4, 9 and 14 dB, against 0.600,
   0.575 and 0.550 UIpp with the field at 0. Already at the smallest step (0.025 UIpp) the data
   samples spread over the whole UI (0.0 to 499.9 ps), so the loop slips instead of tracking.
   Without jitter at 0 ppm the same run counts no errors in 1,048,576 decisions, with the lock
   point 36.7 ps from the eye's centre against 21.3 ps. Fix: none, the edge detector stays the
   reset value and the mode is left for a linear front end. Run: ``tristeq_model --params
   tests/cases/model/params_tt_measured.txt --channel-dir benches/channel --trace
   channel/board_trace.txt --loss 14 --jtol 4,9,14 --cdr-mm --verbose`` (model, not transistors).
   With ``--far-end-edges smooth --first-bit-ps 100`` it reads 0.000, 0.025 and 0.000 UIpp against
   0.675, 0.600 and 0.575. These runs were before the step search moved to bisection; after it the
   same two commands read 0.000, 0.025 and 0.000 UIpp against 0.625, 0.625 and 0.550 (bench
   options) and 0.000, 0.025 and 0.000 against 0.675, 0.625 and 0.550 (lane frame).

Bit-by-bit model
----------------

Runs below are the model (``tristeq_model``) on the made-up parameter sets in
``tests/cases/model``.

Verilated library stale after an RTL change
   Cause: after the step search's change the incremental ``make build`` failed to link
   (``Vrx_logic___024root___eval`` undefined) and a second ``make build`` failed the same way. A
   clean build links, so the likely cause is that the list of generated files that ``verilate()``
   compiles is read when CMake configures, before Verilator has written the new set; this was not
   traced further. Fix: none in the build yet; after an RTL change that
   alters the generated files, remove ``build/cmake`` and build again. CI always builds from an
   empty ``build``.

Slow tail wrapped into the precursors
   Cause: on a 65 ns transform the 14 dB channel's skin and dielectric tail (still 3.6 mV of a
   2 V pulse 22 ns after the peak at CTLE code 0) wrapped round into negative time, and the
   pulse table took 57 precursors, and 200 on a 262 ns transform. Fix: a 262 ns transform,
   precursors that stop at the first quiet UI, and the tail as eight decaying exponentials
   carried by the symbol streams.

Sampling edge jumped back at the PI's wrap
   Cause: the edge time was the cycle plus the code's phase, so a step from code 127 to 0 moved
   the edge 992 ps earlier instead of 8 ps later, and a bit was sampled twice. The checker counted
   103 errors in 1,048,288 bits on 14 dB. Fix: a step past code 127 starts a new turn of the
   circle, and the edge carries the whole turns; the same run then counted none.

Decisions judged against the wrong bit
   Cause: the estimate took the bit whose linear pulse peak was nearest the sample. On the
   limiting front end at 4 dB and 200 ppm the eye's centre is not at that peak, and 19,661 of
   1,048,576 decisions were counted wrong while the logic's checker counted none. Fix: a sample
   belongs to the bit whose eye holds it, from the step response's half-value crossing.

Far-end jitter laid at the wrong time
   Cause: the 10 MHz jitter was a straight line from the start of each cycle, but at 200 ppm the
   PI's turns carry the edge tens of nanoseconds away from it, so the jitter the slicers saw grew
   with time. With 0.05 UIpp the CDR slipped cycles, and the tolerance on 14 dB read 0.025 UIpp on
   the linear parameter set. Fix: the line is laid at each ck_d edge; the same run reads 0.55 UIpp.

Logic outputs not reset before the first clock
   Cause: Verilator starts every flop at 0, so the reset synchronisers' outputs fell from 0 to 0
   when ``rst_ni`` fell, and the PI encoders kept all four enables low until clocks ran. Fix: the
   model raises the synchronisers with two edges of each clock before it asserts the reset.

Estimate at given codes counted the silent start
   Cause: with ``--codes`` the estimate ran from the first word, but the far end is silent before
   its first bit, so the first samples counted as errors. On the parameters measured at tt, at the
   codes trained on 14 dB, ``ber_estimate`` read 2.5e-5 over 4,096 words and 1.6e-6 over 65,536,
   falling as one over the length. No bench reads that figure. Fix: a lane at fixed codes runs 64
   words before its estimate starts, and the same runs read 0.

Eye scan with muted codes stopped before the scan
   Cause: the first ``--eye-scan-out`` ran the figures at the given codes before the scan, and
   with a codes file that mutes the front end their error-rate run makes no decisions, so the
   program stopped with "the error-rate run made no decisions" instead of the scan's own reason.
   Fix: the scan runs first and refuses muted codes by name. Run: ctest ``model.cli_eye_scan_muted``.

Model parameter decks
---------------------

Every operating point needs gmin stepping
   Cause: in the HSPICE compatibility mode of the project's decks, every operating point of the
   front end and every point of a DC sweep through a replica-biased stage, the VGA or the
   threshold DAC fell back to gmin stepping (about 500 iterations). A 49-point DC sweep of ctle1
   took 3.4 CPU s, and the 16-code stage sweep had not finished after 10 minutes. The default
   mode converges from point to point but gives a 9 % lower front-end gain, because it handles
   the kit's ``nf`` differently, so it is not used.
   Fix: the stage and DAC transfers come from slow transient ramps and staircases (1.2 V in
   48 us agrees with a DC sweep within 0.2 mV), and every small-signal analysis starts from
   ``.nodeset`` values of one first operating point, which halves its cost. Run: the
   ``model_params`` bench at tt_27C_1v80 while it was built.

PI edge drifts after power-up
   Cause: at a fixed code the data PI's sampling edge moved by 8 ps over the first 20 ns of a
   transient, with a time constant near 5 ns, as its bias settled from the operating point to the
   switching average. A code sweep from 3 ns carried that drift into the first codes.
   Fix: the sweep starts after 20 ns at code 0, when 0.1 ps is left.

PI table at a coarse time step
   Cause: a 50 ps step limit with reltol 3e-3 moved single codes' edges by up to 5 ps against
   runs with a 10 ps limit, and a 20 ps limit by up to 1 ps. Fix: a 15 ps limit with reltol 3e-3,
   within 0.3 ps of runs that hold codes 8, 16 and 24 for 12 ns each at 10 ps (tt).

Phase swap disturbs its first edge
   Cause: with one cycle a code, code 32 came 2.3 ps off the trend of its neighbours, because
   the enable swap moves the idle phase's shaping stage in the same cycle.
   Fix: the codes that swap an enable (32, 64, 96 and the return to 0) are held for two cycles.

Slicer decision memory
   Cause: bisections that read the second or the third decision at a constant input gave trip
   points 0.3 mV apart, set by the decision before. Fix: a forced first decision; the offset is
   the mean of the trips after a 0 and after a 1, and the trim step and threshold gain compare
   trips after a 0.

Edge times rounded by echo
   Cause: ngspice's echo prints six significant digits, so edge times past 100 ns were rounded to
   1 ps. Fix: the clock deck writes ck_d and ck_d_b with wrdata, and ``model_params.py`` finds
   each crossing on a cubic through the four nearest points.

Pulse of zero width
   Cause: a pulse source with a zero pulse width held its high level until the next period
   instead of falling over its fall time, so every code's input ramp after the first started
   6 us late from the wrong level. Fix: a 1 ns pulse width.

Clock deck without the divider and demux cells
   Cause: once the clock deck carried the lane's divider and demuxes, the ``model_params``
   bench of ``signoff/rx.toml`` still listed the cells of the earlier deck, so ngspice stopped
   on the unknown subcircuit ``divider``. The ``model`` and ``lane`` benches list every cell and
   were not affected, so CI did not see it. Fix: the bench lists divider and demux. Run:
   ``signoff sim signoff/rx.toml model_params --corner tt_27C_1v80``.

Block decks over their share
   Cause: the model's block decks took 242 to 334 CPU s a run in the CI run of tree 7835f4f,
   and they run nine times in a sign-off (the lane and model benches at three corners, and the
   jitter-tolerance fault at three). The 128-code clock sweep is two thirds of that. Tried on
   the sweep (tt, first 45 ns, edges against smooth clocks at a 5 ps step): the lane's smooth
   bench clocks at the same 15 ps step cut it from 296 to 231 CPU s over the whole sweep and
   kept the PI table within 0.54 ps at tt, but at ff the table moved by up to 2.7 ps, the load
   offset from −7.16 to −6.45 ps and the model's jitter tolerance from 0.575 to 0.450 UIpp,
   because the pulse clocks' breakpoints are what resolve clkin's fast ff edges; 17.5 and 20 ps
   steps moved the table by 0.7 and 1 ps; a 50 ps limit with the step set by truncation error
   moved codes by up to 19 ps (trtol=7) and 5 ps (trtol=3); device bypass moved code 0 by
   2.6 ps; looser abstol, vntol or reltol and code lines without breakpoints saved 3 to 4 % of
   the iterations. A PI-table change well inside the deck's own step error (0.55 ps) moves the
   trained CTLE code between 11 and 13 at tt, so no change to the clock decks was kept.
   Fix: the stage ramps rest 2 µs after a code change and return in 2 µs, with device bypass
   (DC curves within 0.42 mV, centre slopes within 0.034 %); stage_dc drives ctle2 around the
   front end's ctle1 common mode instead of simulating a second ctle1; the front-end deck keeps
   only the vectors its loops read. Side by side on tt's inputs stage_dc went from 46.1 to
   18.1 CPU s and front_end from 40.6 to 22.4. Jitter tolerance is unchanged at all three
   corners, the trained codes are the same at ss and ff, and at tt thr_a moved from 19 to 20.
   The decks still miss the plan's share, and model_params_cpu stays in ``signoff/pending``.
   Runs: ``signoff sim signoff/rx.toml model --corner C --out /work/runs/params/before_C``,
   ``after3_C``, ``sidebyside_tt`` and the scratch decks in ``/work/runs/params``.

Clock sweep at one code a period
   Cause: the clock deck changed the data PI's code once a period and timed ck_d alone, after
   20 ns at code 0 for the PI's bias to settle, so the 128 codes took 159.5 ns and 264 to 289
   CPU s, two thirds of the block decks (CI run of tree 1bca030). Changing the code twice a
   period at a fixed rate (odd codes timed on ck_d_b) could not keep every code's change far
   enough ahead of its edge, because the PI's steps range from 1.6 to 22 ps, and codes that
   changed less than about 405 ps ahead moved by up to 1.3 ps. With ck_d_b on its own estimated
   load, the spacing between the two clocks also varied from 510.9 to 512.6 ps over the codes.
   Fix: the deck's control block stops the transient on every rise of ck_d or ck_d_b, reads its
   time and sets the next code 20 ps later by rewriting the changed lines' PWL sources, as the
   lane's logic moves the code while the clocks run. Each code is timed on the next rise, about
   480 ps after its change, and the codes that swap an enable on their fifth. Both clocks carry
   ck_d_b's estimate during the sweep, so the PI's two halves are mirror images (code 0's clocks
   lie 500.04 ps apart at tt) and a ck_d_b rise less half a period stands for ck_d. ck_d's share
   of that estimate is switched off before the supply step, so the push still comes from ck_d's
   own estimate, and the spacing is now taken 2 ns before the step. (The old deck took its
   second spacing sample 40 ps after the step at tt and 110 ps after it at ss, which put 1.16 ps
   into ss's spacing.) The PI's bias is held to its operating point through 500 ohm for the first
   5 ns, which takes off the 12 mV kick of the first clock edges in 4 ns instead of 20, and the
   sweep starts at 9.15 ns. The clock deck went from 288.7, 263.7 and 276.9 CPU s to 126.8, 138.8
   and 123.5, and the block decks from 424.0, 400.8 and 460.5 to 251.7, 287.2 and 284.1 at tt,
   ss and ff (one run each, the two deck jobs on two cores). The PI table moved by at most 0.29
   (tt), 0.82 (ss) and 0.26 ps (ff), the clock delay by at most 0.13 ps, the push by up to 3.6 %.
   Holding codes for 3 ns showed that both sweeps time an edge that has not quite settled
   (the edge after the next one has), the old one by up to 0.23 ps at tt and 1.98 ps at ss and
   the new one by up to 0.09 and 1.23 ps, so the moves at ss bring the table nearer the settled
   edges. Runs: ``signoff sim signoff/rx.toml model --corner C --out /work/runs/decks/bench/f_C``,
   and the scratch decks in ``/work/runs/decks``.

Clock halves taken to mirror each other
   Cause: the two-codes-a-period sweep times odd codes on ck_d_b and moved each such edge back by
   exactly half a period, and it stopped with an error when ck_d and ck_d_b lay more than 0.2 ps
   off half a period at code 0. In the ``.ci/run`` of tree f0ae4a5 the jitter-tolerance fault
   (complement clock wire 400 fF instead of 40 fF) put them 79.04 ps apart at tt, so every
   model bench of the fault stopped after its decks, the row gave no value and the fault was not
   caught (a crash is no catch). A clock buffer whose halves differ is what the fault plants, and
   the deck must describe it rather than refuse it.
   Fix: an edge timed on ck_d_b moves back by half a period less the offset between the halves
   at code 0, and only an offset past a quarter period stops the deck. On the lane's own clock
   path the offset is a few hundredths of a ps. A unit test delays a synthetic ck_d_b by 15 ps and
   checks the table and the spacing. Runs: ``signoff sim signoff/rx.toml model --corner C`` on a
   copy with the fault applied (``/work/runs/lead/fault_C``) and on the tree
   (``/work/runs/lead/clean_C``).

Model bench's figures below a grid step
   Cause examined: with the old decks' tt file, moving the clock delay by +0.01 ps gave 0.450
   UIpp of jitter tolerance, -0.01 ps gave 0.575, the push 1 % larger 0.475, every PI phase
   0.05 ps later 0.525, against 0.550. The old deck itself, with its code changes 1 ps later,
   gave 0.575. The trained codes and the tolerance therefore move by one to four steps of
   0.025 UIpp for any change of the decks, and they are reported, not matched. Fix: none in the
   decks. Runs: ``tristeq_model`` on the files in ``/work/runs/decks/hybrid``.

Stage DC deck dearer at ff
   Cause: ``stage_dc`` cost 36 to 47 CPU s at ff_n40C_1v89 against 24 to 26 at tt and ss. It
   ran about as many time points at ff as at tt, each iteration costing the same, but 10,313
   Newton iterations against 4,823. A copy that stopped every 4 µs and counted them showed the
   ramps at 21 iterations per 4 µs at both corners, and the code switches at 80 to 120
   iterations at tt and 400 to 1,400 at ff, the most where one line fell as another rose.
   Slower code edges (1 µs) made it worse (13,678) and device bypass off changed nothing.
   Fix: the input ramps up and down in turn, so the 2 µs return ramp goes, the codes run in Gray
   order so that one code line switches at a time, the code lines switch in 10 ns, and the deck
   integrates with Gear. Iterations fell to 4,327 (tt), 4,322 (ss) and 7,281 (ff). The trapezoidal
   rule with the same stimulus left the first point after a switch up to 0.97 mV off, against
   0.34 mV with Gear; the old deck itself moved its first points by up to 0.63 mV when it
   settled 5 µs instead of 2. Curves agree within 0.34 mV at their end points and 0.17 mV
   elsewhere, centre slopes within 0.008 %. Runs: scratch decks in ``/work/runs/decks2/scratch``
   (sdc0, sdc1, sdcA to sdcK).

Offset decks held codes longer than their edges need
   Cause: the two offset decks held each of codes 40, 72 and 104 for 1.5 ns, and ran 6.5 ns.
   Code 72's first rise came 0.41 ns after its change, under the 0.45 ns the deck asks for, so
   it was timed on its second rise, 1.42 ns after the change. Running the codes downwards (104,
   72, 40) to take each on the next rise put the changes only 0.5 ns before the edges, across
   the phase-enable swaps: at tt code 40's load offset moved from -21 to -9 ps, and at ss ck_d
   lost its edges after the change to 72.
   Fix: the codes still rise, and change at 2.0, 2.95 and 4.1 ns with the run ending at 5.4 ns,
   so code 72 comes 0.9 to 1.0 ns ahead of its first rise and every edge lies at least 100 ps
   inside its window at the three corners. The PI table moved by at most 0.008 ps and the supply
   ripple by 0.001 mV. Runs: scratch decks co1 and co2 in ``/work/runs/decks2/scratch``.

Operating points from a full nodeset
   Cause examined: the front end's 25 operating points take 7 iterations each from the 605
   ``.nodeset`` values of the first one, but those iterations cost 110 to 150 ms each against
   4 ms without nodesets, so they are most of the front-end deck's CPU time. Subsets of the
   nodesets (49, 161 or 388 nodes) fell back to gmin stepping at about 537 iterations, no
   nodesets took 531, source stepping 1001, and the default solver 8 iterations at 170 ms.
   Fix: none, the full nodeset stays. Runs: ``/work/runs/decks2/scratch/tt/fe1``.

Crossed corners
---------------

Slicer timing bench blind to q's first edge
   Cause: ``benches/slicer_timing.sp`` timed q's second rise and opened its hold window at a
   fixed 2.95 ns. Where the operating point left q high there was no second rise, so tt, ss and
   most crossings printed no clock-to-q figure. At ss q was still rising at 2.95 ns (1.33 V at
   −40 °C and 1.71 V), so the bench reported a hold failure at the locked ss corner, although q
   reached 1.60 V as clk fell and held through every precharge. Fix: each q edge is timed from
   its own clock edge, and the hold window opens as clk falls. Where the old measure worked the
   figure is unchanged (186.57 ps at ff, 332.59 ps at ss and −40 °C). Run: ``signoff sim
   signoff/rx.toml slicer_timing --corner C``.

Threshold pair beyond any input at the end codes
   Cause: at ss and −40 °C, at both supply ends, and at ff with high passives, the threshold pair
   at code ±64 outweighs every input difference in the bench's ±600 mV search (and within
   ±900 mV on a copy of the bench at ss, −40 °C, 1.71 V), so ``benches/thr_dac.sp`` found no trip
   and printed no range. Fix: the bench
   prints the trips at ±32 codes on their own, +230 / −227 mV at ss, −40 °C, 1.71 V, so ±240 mV
   lies inside the range there. Run: ``signoff sim signoff/rx.toml thr_dac --corner
   ss_105C_1v71 --at temp=-40``.

Supply push at ss and −40 °C
   Cause: the clock path moves 17.87 ps for the 50 mV step at ss, −40 °C, 1.71 V against the
   specification's 15 ps, and 14.1 to 14.2 ps at ss hot, at ss cold with 1.89 V and at fs hot.
   Timing each stage at half supply on a copy of the bench shows where it comes from: clkin
   3.35 ps of 55 ps, the starved ramp −1.81 ps of 109 ps, the mixer 7.87 ps of 133 ps, the PI
   output 3.70 ps of 60 ps and the clock buffer 4.75 ps of 64 ps. The CMOS stages move 6 to 7 %
   of their delay per 50 mV when cold, and the ramp takes back less than 2 ps. We tried four
   kinds of change on copies of the tree, each run as ``signoff sim signoff/rx.toml pi_supply
   --corner ss_105C_1v71 --at temp=-40`` (transistors, schematic).

   .. list-table::
      :header-rows: 1

      * - Change
        - Push
        - Insertion delay
        - Kept
      * - none
        - 17.87 ps
        - 420.6 ps
        -
      * - 1: enable pfets of 3.36 um in the mixer units
        - 15.66 ps
        - 16 ps more
        - no
      * - 2: unit nfets of 0.84 um (ramp −4.4 ps, mixer slower and more sensitive)
        - 18.07 ps
        -
        - no
      * - 3: supply-compensated ramp, an nfet of 0.42 / 3 um with its gate on vdd draining the PI
          bias diode, ramp source of 32 units in place of 22
        - 18.04 ps
        - 411.8 ps
        - no
      * - 3: the same with 0.42 / 1.5 um and 40 units
        - 19.24 ps
        - 430.1 ps
        - no
      * - 3: the opposite sense, 20 kΩ from vdd into the bias diode, 12 units
        - 18.29 ps
        - 440.0 ps
        - no
      * - 3: 40 kΩ, 15 units
        - 17.88 ps
        - 435.7 ps
        - no
      * - 4: PI output nfet as nfet_01v8_lvt
        - 16.62 ps
        - 407.8 ps
        - no
      * - 4: clkin and clock buffer pfets as pfet_01v8_lvt, 24 / 0.35 um
        - 13.04 ps
        - 419.5 ps
        - no, see below
      * - 4: both of the above
        - 11.86 ps
        - 406.5 ps
        - no

   The ramp's current moves the insertion delay in either sense but not the push, so the push
   sits in the CMOS stages, as the stage timing showed. The low-threshold pfets cut the push
   because 50 mV is a smaller part of their larger overdrive. With them in clkin and the clock
   buffer alone, which leaves the PI untouched, the push is 11.77 to 13.93 ps at every other
   crossing and at tt and ff, and 13.86 ps at the locked ss corner against 14.08 ps now, where
   the insertion delay grows from 418.5 to 449.6 ps (``pi_supply`` with ``signoff/rx.toml`` and
   ``review/crossed.toml`` at each corner). ``pi_step`` loses no edge at ss or ff with them, but
   the shortest low pulse of ck_d at ss falls from 277.9 to 257.1 ps (``signoff sim
   signoff/rx.toml pi_step --corner C``). They are not adopted, because the architecture builds
   the lane from nfet_01v8 and pfet_01v8, so that choice is for the lead. Fix: none here. The
   plan's fallback, a local regulated rail for the PIs and clock buffers, is not built, and the
   row stands in signoff/pending.

   The figures above time the data PI at code 0 on capacitor estimates of the clock loads. With
   ``pi_supply`` as it is now, ten codes on the lane's own loads, tree 43d6e96's clock path
   pushes 26.25 ps at this crossing, worst at code 72, and the enable rail of the clock path
   (Clock path, supply push at data PI codes other than 0) brings it to 20.45 ps, worst at code
   96 (``signoff sim signoff/rx.toml pi_supply --corner ss_105C_1v71 --at temp=-40``,
   transistors, schematic). Read 50 ns after the step
   (Clock path, supply push read before the enable rail settled), the same clock path pushes
   22.06 ps at code 96 (20.44 ps in the ten-code screen). The row stays in signoff/pending with
   that figure.

CTLE boost with low passives
   Cause: the cascade's top-code boost follows the passives, which set the degeneration zeros and
   the load poles, and the equaliser tool fits the top step at the slow corner's stage values,
   whose corner pairs ss with high passives. At ss, 105 °C, 1.71 V with low resistors and
   capacitors the schematic cascade boosts 11.53 dB in this tree (the 11.61 dB listed before was
   not reproduced), against 14 dB at the slow corner. The sf and fs corners with nominal passives
   gave 13.61 to 14.84 dB. We tried three changes on copies of the tree, each run at the crossing
   with ``signoff sim review/crossed.toml ctle_ac --corner ss_105C_1v71_rclow`` and at the locked
   corners with ``signoff sim signoff/rx.toml ctle_ac --corner C`` (ss at −40 and 105 °C, tt and
   ff). The figures are from transistors, with the first stage extracted except where said.

   .. list-table::
      :header-rows: 1

      * - Change
        - Crossing
        - Locked ss, −40 / 105 °C
        - Delay step, worst
        - Kept
      * - none
        - 11.53 dB, schematic first stage
        - 17.88 / 17.33 dB
        - 13.87 ps (ff)
        -
      * - 1: the crossing judged on the extracted first stage, as the locked row is
        - 13.02 dB (stage 1 7.01, stage 2 6.00)
        - unchanged
        - 13.87 ps (ff), 8.80 ps at the crossing
        - yes, still missed
      * - 2: second stage's base of 4 legs in place of 5 (top-code Rs 304 Ω in place of 243.5 Ω)
        - 14.32 dB
        - 19.31 / 18.68 dB
        - 14.49 ps (ff)
        - no
      * - 2: the same with 3 legs (406 Ω)
        - 16.09 dB
        - 21.21 / 20.51 dB
        - 14.81 ps (ff)
        - no
      * - 3: second-stage tails 18 % stronger (replica loads 7.6 um long in place of 9.21 um,
          4.27 to 5.03 mA)
        - 13.07 dB, output common mode 85 mV lower
        - 18.07 / 17.58 dB
        - 14.09 ps (ff)
        - no

   Attempt 1 changes only how the crossing is run: ``review/crossed.toml`` now extracts ``ctle1``
   from ``build/layout/ctle1.gds`` as ``signoff/rx.toml`` does, so ``ctle_ac`` and
   ``mute_residual`` at its corners see the drawn stage. Attempt 2 was a hand edit of the
   generated ``ctle2_rdeg`` on a copy, to find out how much top-code Rs the crossing needs. It
   meets every boost row, but the array is eqdesign's output, and the tool fits both stages
   together with no way to hold the drawn first stage's arrays while it refits the second. It
   would also leave 0.5 ps of the delay-step row at ff, where the tool's own limit is 12 ps.
   Attempt 3 shows that gm moves the boost little: 18 % more current buys about 9 % more gm and
   0.06 dB. Fix: none. The row stays in ``signoff/pending`` at 13.02 dB.

VGA clip level at 1.89 V and −40 °C
   Cause: the swing with the bench's 2 Vppd input at 500 MHz was 458.4 mVppd at ss, −40 °C,
   1.89 V and 450.2 mVppd at fs there, against the plan's 450 mVppd. A DC sweep on a copy of the
   bench clips at 403 mVppd at that crossing, so the excess is a transient. The waveform of the
   bench's large-signal stage shows where it comes from. The pair's source node rises from 0.40 to
   0.77 V twice a period as the larger input takes the tail, and the output reaches 229 mV a side
   just after each zero crossing, where the node rises fastest, but 220 mV at the input's peak,
   where it stands still. The capacitance of that node (tail drain and pair sources) pumps current
   into the pair. Tails of the same W/L at L = 0.75, 1 and 1.5 um made it worse (471.9, 485.4 and
   512.2 mVppd), as their drains grew.
   Fix: a 48 um, L = 0.25 um tail in 32 fingers, with the replica at 1/8 of the stage in place of
   1/32. The replica's tail has four of the tail's fingers, so it matches as well as before. Run:
   ``signoff sim signoff/rx.toml vga_ac --corner ss_105C_1v71 --at temp=-40 --at vdd=1.89``.

   .. list-table::
      :header-rows: 1

      * - Change
        - Swing at the crossing
        - Kept
      * - none
        - 458.4 mVppd
        -
      * - 1: tail of 16 fingers of 4 um at L = 0.25 um, replica tail one 2 um finger
        - 509.6 mVppd, tail current 2.24 mA in place of 1.99 mA because the replica no longer
          matches the tail's fingers
        - no
      * - 2: tail of 32 fingers of 1.5 um at L = 0.25 um, replica tail one such finger (1/32)
        - 440.9 mVppd, but the spread with mismatch doubled
        - no
      * - 3: as 2 with the replica at 1/8 (tail 4 fingers, input 8, load four 22.93 um units)
        - 443.0 mVppd
        - yes

   The kit draws one mismatch sample per instance and scales it by ``mult``, which ``m`` alone
   leaves at 1, so a 32-finger device gets the spread of one finger. Twelve draws at the
   crossing, on copies of the bench deck with ``mult`` set to each device's finger count, gave a
   mean and standard deviation of 460.4 and 10.3 mVppd for the old stage, 442.5 and 21.7 for
   change 2, and 444.5 and 11.9 for change 3. The 1/8 replica draws 0.14 to 0.23 mA more.

   Change 3 at every corner (``vga_ac``, transistors, schematic):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Swing
        - Before
        - Supply
      * - tt_27C_1v80
        - 406.9 mVppd
        - 419.2 mVppd
        - 2.26 mA
      * - ss_105C_1v71
        - 396.4 mVppd
        - 413.1 mVppd
        - 1.83 mA
      * - ff_n40C_1v89
        - 420.8 mVppd
        - 429.7 mVppd
        - 2.83 mA
      * - ss, −40 °C, 1.89 V
        - 443.0 mVppd
        - 458.4 mVppd
        - 2.17 mA
      * - ss, −40 °C, 1.71 V
        - 404.6 mVppd
        -
        - 1.94 mA
      * - ff, 105 °C, 1.71 V
        - 369.6 mVppd
        -
        - 2.38 mA
      * - fs_n40C_1v89, worst of review/crossed.toml
        - 437.0 mVppd
        - 450.2 mVppd
        - 2.45 mA

   Gains, steps, flatness and common mode are unchanged to within 0.03 dB and 3 mV. The muted
   residual with the extracted first stage moves from 2.048 to 2.047 mV at tt and from 2.346 to
   2.340 mV at ss (``signoff sim signoff/rx.toml mute_residual --corner C``). The lane's eyes move with the lower
   overshoot, so the lane must be run again.

Drawn first CTLE stage
----------------------

Metal1 gap beside the bottom dummy resistor
   Cause: in ``ctle1_rdeg`` the strap that ties the inner end of a bottom dummy resistor to the
   vss ring was 0.05 um narrower than the resistor's contact pad, which left a 0.02 um metal1
   notch against the ring (met1.2 in the kit's KLayout deck and in Magic). Fix: the strap takes
   the pad's full width (``signoff run signoff/ctle1.toml --only drc,lvs``).

Unused gate contact of the capacitor array's switches
   Cause: the nfet generator puts a poly contact at both ends of the gate, and ``ctle1_cdeg``
   wires each switch at its top contact only. The bottom contact's metal1 (0.067 um²) failed
   the 0.083 um² minimum area in both decks, 30 times in KLayout and 90 in Magic.
   Fix: ``layout/ctle1_cdeg.tcl`` grows that metal1 downwards to 0.15 um².
   Run: ``signoff run signoff/ctle1.toml --only drc,lvs``.

Resistor implant lost in the arrays placed in the stage
   Cause: Magic writes the RPM implant (86/20) of a cell only at its first GDS write in a
   session. The array scripts write their own GDS before ``ctle1.tcl`` writes the stage, so the
   resistor units inside both ``ctle1_rdeg`` instances lost their implant, and the kit's KLayout
   deck found 82 rpm.1a errors in ``ctle1`` while the arrays alone were clean.
   Fix: ``ctle1.tcl`` reads the array cells and their devices back from disk before drawing.
   Run: ``signoff run signoff/ctle1.toml --only drc,lvs``.

Muted residual through the cascode switches
   Cause: with the first stage extracted, ``mute_residual`` left 2.05 mV at tt and 2.35 mV at ss
   of data at the slicer inputs at code 15, against 0.029 and 0.096 mV on the schematic and half
   a trim LSB (1.52 and 1.54 mV). Runs of the tt deck with parts of the extracted wiring taken
   out of its netlist gave 0.049 mV with no wiring capacitor, 0.047 mV with only the capacitors
   to vss, 0.53 mV without the capacitors on out_p and out_n, 1.85 mV without those on in_p and
   in_n, and about 1.5 mV without those on sa and sb or on the calibration side. The outputs'
   coupling is symmetric, but 7.98 fF on each side runs from out_p to mid_n and from out_n to
   mid_p, the drain and source of each cascode switch. In mute the input pair's drains still
   carry its gates' data through Cgd, in antiphase on the two sides, so each output picks up one
   phase and the data reaches the outputs differentially. Drawing the straps apart cannot cure
   this, because most of the coupling is inside the switch. A lone w=5 nf=8 device from the
   generator extracts 0.77 fF between each drain column and its neighbouring source column, 6.1 fF
   in all, from their li and met1; the straps add 1.8 fF. Cutting the met1 of each column back
   to its own strap (the generator's ``viadrn -45 viasrc +45``) left 3.83 fF and gave 1.17 mV at
   tt (the deck run by hand, see the channel entry under Lane and bench) and 1.37 mV at ss, too
   close to the bar, and it makes each column carry its current 2.75 um along li, for which the
   kit gives no current rating.
   Fix: ``layout/ctle1.tcl`` adds the same coupling on the other diagonal, so that each output
   sees both mid nodes alike and the two phases cancel. A band above the switch row holds two
   combs of met1 to met4 fingers, out_n with mid_n left of the axis and out_p with mid_p right of
   it, and each mid node reaches its comb on a met4 riser from the input row. The band's height
   (3.85 um) is set so that the extraction gives 7.97 fF from each output to its own side's mid
   node against 7.98 fF across. The band makes the stage 4.45 um taller and adds 10.3 fF to each
   output and 11.3 fF to each mid node. Runs (transistors, extracted layout): ``signoff sim
   signoff/rx.toml mute_residual --corner C`` gives 0.480 mV at tt, 0.492 mV at ss and 0.394 mV
   at ff, and ``signoff run signoff/ctle1.toml`` ends in SIGNOFF PASS with the stage's top-code
   boost at 9.16 and 9.33 dB at ss, -40 and 105 C.

in_p shorted to vss in the stage
   Cause: the input pair's gate tracks were drawn over the switch row's vss track, because the
   vertical cursor was not moved past that track, and LVS reported in_p and vss shorted.
   Fix: the cursor steps over every row's vss track. Run: as above.

Metal notches in the stage's own wiring
   Cause: a via2 on a tail piece's source band was 0.01 um wider than the band, which left a
   notch against the ring tie (met2.2, 128 errors in Magic); the bottom strip's vdd and vss
   tracks were 0.2 um apart (met3.2); a divider head's riser started 0.07 um above its via.
   Fix: bands end 0.15 um past the outer columns, the supply tracks are 0.4 um apart, and risers
   start at their via's centre. Run: as above.

Logic implementation
--------------------

Global placement stuck in its routability loop
   Cause: the first flow run placed the logic at CORE_UTILIZATION 40 and PLACE_DENSITY 0.60 with
   timing-driven placement on 8 threads. The placer's congestion estimate started at 1.29 and it
   went round its routability loop more than ten times, resizing the netlist on each timing pass,
   so global placement alone took 11 minutes and 1,355 CPU s.
   Fix: 30 % utilisation, a target density of 0.45 and GPL_TIMING_DRIVEN 0. The same step then
   took 55 CPU s, and timing is repaired after the clock tree and after global routing as usual.
   Runs: ``bash flow/run.sh /work/runs/flow/try1`` (stopped in placement) and ``NUM_CORES=2 bash
   flow/run.sh /work/runs/flow/try2``.

Flow over its share of the CI time
   Cause: the logic is 10,064 cells. On sky130hd the stock flow works out pin access three times
   (in global routing, in detailed routing, and again after the antenna diodes that the detailed
   route's own check asks for), at 5 to 6 CPU minutes each, and the first four detailed-route
   iterations take 4.4 to 5.9 CPU minutes each. The whole flow took 53.5 CPU minutes on 2 cores
   (33 minutes), of which detailed routing took 38.5, and 56.6 CPU minutes on the one thread that
   ``signoff sim`` gives it, against the few minutes left in CI's 180 CPU minutes. Two variants
   were no cheaper. Without the platform's adder map (ADDER_MAP_FILE empty) the first detailed
   route took 25 CPU minutes and the antenna check asked for a third round. At 45 % utilisation and a density of 0.60 the first two
   detailed-route iterations took 7.5 CPU minutes each against 5.9 and 4.4.
   Fix: not made; listed in ``signoff/pending`` as flow_cpu_time. Runs: ``NUM_CORES=2 bash
   flow/run.sh /work/runs/flow/try2``, ``signoff sim signoff/rx.toml flow --out
   /work/runs/flow/bench``, and the same flow with ``ADDER_MAP_FILE=`` (try3) and with
   ``CORE_UTILIZATION=45 PLACE_DENSITY=0.60`` (try4) on make's command line, both stopped in
   detailed routing.

   Two more attempts started from the placed and clock-tree design of try5. Detailed routing
   with ``-no_pin_access`` (in ``DETAILED_ROUTE_ARGS``, reusing the access points that global
   routing had found) routed to zero violations without its own pin access, but the first
   antenna repair after it inserted 7 diodes, and the next detailed route stopped on an
   assertion in ``GuideProcessor::coverPins``, because the new diodes had no access points
   (``/work/runs/lead/flowtune/w1``). Not kept. A second antenna repair after global routing
   with ``-ratio_margin 30`` (``flow/antenna_margin.tcl``, run as POST_GLOBAL_ROUTE_TCL) fixed
   40 violations there, and the detailed route's own check then asked for one round of 9 diodes
   instead of two rounds (7 and 2), which saves one detailed route with its pin access
   (``/work/runs/lead/flowtune/w2``). Kept, with SETUP_SLACK_MARGIN of 50 ps, which try5 had
   shown to lift the slow corner's setup slack from 4 to 87 ps. In the CI run of tree 7835f4f
   the flow still took 59.2 CPU minutes on one thread (detailed routing 47.5, its first pass
   31.1), and ended with 10 ps of setup slack, so the detailed route's own iterations, not the
   antenna rounds, set its cost. Fix: none for the flow; the model's cheaper clock deck (Clock path
   loads, in the model's parameter file) pays for part of it within CI's 180 CPU minutes.

   A second round aimed at 15 CPU minutes on one thread. The detailed route's first DRC report
   was laid over the placed cells: of 3,311 violations after its second iteration, 2,991 lay over
   a cell and 2,502 within 0.2 um of a signal pin, met1 shorts and spacing where neighbouring li1
   pins are reached through mcon and met1, not congestion. They gathered on multi-input cells
   (a222oi_1 drew 7 a cell, a221oi_1, mux4_2, a22oi_1 and a22o_1 1.1 to 1.8, simple gates 0.2
   to 0.4). Pin access also checked every pair of abutting cells' access patterns, once in global
   and once in detailed routing. Each attempt, on one thread unless said (CPU from the step logs):

   - One free site beside every cell in both placements: pin access fell from 13.4 to 5.6 CPU
     minutes in global routing and from 10.3 to 5.1 in detailed routing, and the first iteration
     started from 4,593 violations instead of 5,926. Kept.
   - a222oi_1 left out of synthesis and the detailed route run with ``-no_pin_access``, with the
     antenna loop after it replaced by ``flow/antenna_route.tcl``, which works out pin access
     again for the new diodes (the crash of the earlier try): 4,259 violations to start, 0 at
     the end, but setup slack −0.079 ns, in 47.9 CPU minutes. Kept for its settings.
   - Global routing keeps 40 % of met1's tracks (``flow/fastroute.tcl``, met1 adjustment 0.6):
     2,822 violations to start and the first detailed route in 16.2 CPU minutes against 23.6, all
     three rows met, 40.9 CPU minutes. Kept. The same register read path ended at −0.079 and
     +0.106 ns in the last two runs from one placement, so the setup row is sensitive to the
     detailed route alone.
   - A met1 adjustment of 0.7: 2,557, 519 and 362 violations after the first three iterations
     against 2,822, 639 and 578, setup 0.170 ns, 42.2 CPU minutes with its detailed route on two
     threads; not shown cheaper on one thread, not kept.
   - MIN_ROUTING_LAYER met2 (two threads): the first iteration ran five times slower; stopped.
   - a22oi_1 and a221oi_1 left out as well: 9,235 cells and more violations (2,878); stopped.
   - Two sites of padding: setup −0.105 ns after global routing's repair; stopped.
   - 45 % utilisation and a density of 0.65: global routing failed on congestion while the
     antenna repair inserted diodes. Area-oriented synthesis: 11,440 cells against 9,123.
     ``pin_access -min_access_points 1``: no valid access pattern for rows with fa_2 cells.
   - A 70 % antenna margin after global routing: the detailed route still found 4 antenna nets
     (5 diodes), so its antenna round stays; stopped in that round.

   Fix: the kept settings bring the flow bench to 41.9 CPU minutes on one thread with 0
   violations, 0.154 ns of setup and 0.067 ns of hold slack (``signoff sim signoff/rx.toml flow
   --out /work/runs/flow/final -j 1``): synthesis to the clock tree 4.5, global routing 7.7
   (pin access 3.6), detailed routing 27.7 (first route 17.0 in five iterations from 2,733
   violations, one antenna round of 10 nets with its own pin access 10.4). The 15 CPU minutes
   need fewer nets and pins than settings give, and flow_cpu_time stays in ``signoff/pending``.
   Runs: ``/work/runs/flow/pad1``, ``paddont``, ``layer``, ``util45``, ``area``, ``pa``,
   ``ant70``, ``final`` and ``/work/runs/flow2/v1met2``, ``v2met1``, ``v2full``, ``v3combo``,
   ``v3pad2``.

Flow over its share of the CI time, third round
   Cause: the flow still took 36 to 42 CPU minutes. A third round worked from CI's databases of
   tree 1bca030 and then from synthesis, on one thread with the machine at a load of 7 to 10,
   which adds about 30 % to every CPU figure (the first detailed route of CI's own database took
   18:08 CPU against 14:06 in CI, with the same violations). Runs under ``/work/runs/flow3/``.

   - The antenna round after the detailed route (8 minutes in CI) was to be prevented. Its nets
     are side-area ratios on met2 or met3 at a single gate. Four of CI's ten had been repaired
     after global routing with jumpers, which the detailed route did not keep (same ratio before
     the repair and after the route). The others stood at 0.09 to 0.74 of the limit in the
     global route's own estimate, also with met4 and met5 closed, because the detailed route
     often joins the driver's diffusion through a higher layer than the global route did. By
     distance from the driver over gate area they rank anywhere among the first 1,800 of 23,000
     sink pins. A diode-only repair at 50 % margin cut the nets from 10 to 4 (e3_diode50) and to
     2 or 3 (cand2, rtlprev), but never to none, and a repaired design cannot be rerouted with the
     stored access points (the assertion in GuideProcessor::coverPins again, antfix/t1.tcl). The
     round stays, with diodes instead of jumpers after global routing. Kept.
   - jemalloc preloaded for OpenROAD: pin access fell from 312 and 323 to 199 CPU s at the same
     load (it spends about 45 % of its time in malloc and free), the detailed route's iterations
     by 10 to 18 %, with identical violations. Kept (flow/run.sh, where the machine has it).
   - SKIP_REPORT_METRICS and placement without the routability loop: synthesis to detailed
     placement in 120 CPU s against 211. The metrics reports were kept off; the routability loop
     came back with the met1 change below.
   - A met1 adjustment of 0.8: 2,253, 513, 288 violations in the first iterations against 2,733,
     786, 482, and the first detailed route 7 % cheaper (e1_met08). From synthesis together with
     the items above, setup ended at 0.051 ns on the old netlist and at -0.249 ns on the smaller
     one (reg_addr_i[1] to u_regs.reg_rdata_o[9], 0.35 ns below the global route's estimate),
     where main's configuration gave 0.194 ns (/work/runs/lead/flow_rtl). Not kept.
   - TNS_END_PERCENT 5: the repairs worked on 7 of 149 endpoints, and setup ended at -0.313 ns on
     a register-read endpoint left unrepaired (cand1). Not kept.
   - 40 % utilisation at a density of 0.55: iteration 0 took 8:53 CPU against 5:29, with 2,978
     violations and 335 diodes; 25 % at 0.38: 5:32 and 2,624 violations, 276 diodes. Not kept.
   - The detailed route's iterations 0, 1 and 2 rip up and reroute every net (the router's
     strategy table), so each costs a full routing pass (4 to 6 CPU minutes here) whatever the
     violation count. Only a smaller netlist or fewer pins make them cheaper.

   Fix: the kept items together with the smaller netlist of the logic and a setup repair target
   of 0.3 ns (the SDC, derates and uncertainties unchanged) took the flow bench to 34.0 CPU
   minutes at a load of about 7, against 55.5 for the earlier configuration on the same netlist
   at the same time (``/work/runs/lead/flow_rtl``), with 0 violations, 0.140 ns of setup and
   0.054 ns of hold slack (``signoff sim signoff/rx.toml flow --out /work/runs/flow3/final -j
   1``). The first detailed route took 958 CPU s, the antenna round of 3 nets 436 s and global
   routing 311 s. The 15 CPU minutes are still not reached, and flow_cpu_time stays in
   ``signoff/pending``.
