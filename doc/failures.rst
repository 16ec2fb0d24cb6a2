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
   Fix: the lane deck uses ``method=gear``.

Lane CPU time
   Cause: the transistor lane costs about 28 CPU seconds per nanosecond (about 45 CPU minutes at
   a corner for 187 bits), against the plan's 12 CPU minutes. Most of the time is device
   evaluation in the two PIs, the four demuxes and the resistor chains of the CTLE arrays (the
   deck has 16,294 equations). Not fixed: the preamble was cut to 24 bits, and the lane bench is
   allowed 90 minutes.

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
   of their delay per 50 mV when cold, and the ramp takes back less than 2 ps. Two sizings were
   tried on copies: enable pfets of 3.36 um in the mixer units gave 15.66 ps with 16 ps more
   insertion delay, and unit nfets of 0.84 um moved the ramp to −4.4 ps but made the mixer slower
   and more sensitive, 18.07 ps in all. Fix: none here. The plan's fallback, a local regulated rail for the PIs and
   clock buffers, is not built, and the row stands in signoff/pending. Run: ``signoff sim
   signoff/rx.toml pi_supply --corner ss_105C_1v71 --at temp=-40``.

CTLE boost with low passives
   Cause: with the binary-weighted arrays the cascade boosts 11.61 dB at its top code at ss,
   105 °C, 1.71 V with low resistors and capacitors, against 16.06 dB at the locked slow corner,
   which pairs ss with high passives. The sf and fs corners with nominal passives give 13.61 to
   14.84 dB. The boost follows the passives, which set the degeneration zeros and the load
   poles, and the equaliser tool fits the top step at the slow corner's stage values with high
   passives. Fix:
   none here, because the arrays come from the equaliser tool. Run: ``signoff sim
   review/crossed.toml ctle_ac --corner ss_105C_1v71_rclow``.

VGA clip level at 1.89 V and −40 °C
   Cause: the swing with the bench's 2 Vppd input at 500 MHz is 458.4 mVppd at ss, −40 °C,
   1.89 V and 450.2 mVppd at fs there, against the plan's 450 mVppd. A DC sweep on a copy of the
   bench clips at 403 mVppd at that crossing, so the excess is a transient overshoot as the
   pair switches. The replica sets the tail so that the loads drop 0.28 vdd, so the clip level
   also rises with the supply. The threshold DAC trips at ±211 mV at ±32 codes there and beyond
   ±600 mV at ±64 codes, so it still covers the swing. Fix: none here, because a lower load moves
   every lane eye and needs the transistor lane run again. Run: ``signoff sim signoff/rx.toml
   vga_ac --corner ss_105C_1v71 --at temp=-40 --at vdd=1.89``.
