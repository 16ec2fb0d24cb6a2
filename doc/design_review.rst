Design review
=============

The plan was reviewed before design work began, by reading and arithmetic, and fixed where a
finding held (cases 1 to 9). A reading of the first lane, its block netlists, its eye at tt, the
equaliser summary and its first sign-off run, added cases 10 to 15, and a second reading of the
plan added cases 16 to 18. A reading of the built lane found cases 19 to 33, of which this table
carries those that the tree addresses so far (27 and 33). The table keeps every finding with its failing case, its severity, the
fix and the run or test that covers it. Status says what exists in this tree now: *covered* means
the covering run is built and is run as named, *to build* means the part it needs does not exist
yet and the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - Offset trim while the far end keeps sending. A slicer gives only a sign, so every trim code
       inside the residual eye reads balanced, and a pad short still passes about 50 mVppd on the
       4 dB channel.
     - blocker
     - CTLE1 steers its tail to a calibration pair with gates on vcm (mute), so data is removed
       inside the lane at the same operating point.
     - ``benches/mute_residual.sp``: front end muted with PRBS over the 4 dB channel, residual at
       the slicer inputs against half a trim LSB. Logic-bench case with planted offsets.
     - schematic stage covered: 0.029 mV at tt, 0.096 mV at ss, 0.007 mV at ff against about
       1 mV; extracted stage covered: 0.480 mV at tt, 0.492 mV at ss, 0.394 mV at ff, with
       combs that cancel each cascode switch's 8 fF from drain to source (2.05 and 2.35 mV at
       tt and ss without them); logic case to build
   * - 2
     - The trim runs at the reset code, and the step search then changes the CTLE's DC gain, so
       about 3 mV of trimmed offset returns.
     - serious
     - The trim runs again at the chosen code, before CDR lock.
     - Logic-bench case of item 1, judged at the chosen code.
     - model covered: logic-bench case trim_offsets passes, residuals −0.90 to −2.85 mV after
       both trims against 4.57 mV (measured tt set; Lane logic, Logic bench)
   * - 3
     - The step search and the phase detector shared the error slicers, so every code read alike and
       the least boost won.
     - blocker
     - Error slicer 1 stays on the data PI at +dLev (threshold channel A); error slicer 0 is a
       monitor on its own PI and channel B. The search takes the largest inner eye, ties to the
       middle of the run.
     - Logic-bench cases over 4 and 14 dB at 200 ppm.
     - lane wiring and logic built; the search's own pick is item 13
   * - 4
     - The eye scan moved the only error slicers, so the CDR lost its detector for the whole scan.
     - blocker
     - The scan uses the monitor alone.
     - Logic-bench case: a whole scan during PRBS31 at 200 ppm with 0.3 UIpp of 10 MHz jitter.
     - model covered: case eye_scan passes, 528 points read with lock held and 0 errors in 6.3
       million bits during the scan (measured tt set)
   * - 5
     - Lock on a code window always timed out at 200 ppm, dither at 0 ppm was twice the budget, and
       the PI slew was below the integral range.
     - blocker
     - Lock on vote balance with a steady integral word, two fractional phase bits, quarter-code
       proportional step, latency of at most 2 words, integral range of 400 ppm.
     - Logic-bench cases at -200, 0, +200 and 600 ppm.
     - model covered: cases lock and out_of_range pass on the measured tt set, and lock also on
       the ss and ff parameter files of the CI run on the extracted stage (``make
       logic-corners``)
   * - 6
     - Two CTLE stages at 7 dB sum to exactly the 14 dB limit, and ss at 105 C with extracted wiring
       reads 12.8 to 13.9 dB.
     - serious
     - Each stage is budgeted at 7.5 dB at ss at both temperature ends (8 dB for the stretch), and
       the equaliser tool sizes the top code from the slow corner's gm.
     - ``ctle_ac`` at ss_105C_1v71 at -40 and 105 C, printing each stage's boost.
     - covered, first stage extracted: cascade 17.88 dB at −40 °C and 17.33 dB at 105 °C,
       stage 1 9.38 and 9.57 dB, stage 2 8.50 and 7.76 dB (``signoff sim signoff/rx.toml
       ctle_ac --corner ss_105C_1v71``, transistors)
   * - 7
     - A four-phase CMOS PI needs slow edges, so the clock path at ss is 650 to 800 ps and moves
       14 to 18 ps for 50 mV.
     - serious
     - Starved edge shaping from a supply-independent bias, path held to 600 ps, a local regulated
       rail as fall-back.
     - ``pi_supply`` at ss on the first PI schematic, insertion delay printed.
     - open: 15.28 ps read 50 ns after the step at code 96 (14.48 ps 2 ns after it), the rail's
       depth following the supply; three attempts failed, pending (``pi_supply`` at ss,
       transistors)
   * - 8
     - A 7-bit binary PI code changes every bit from 63 to 64, and skewed bits pass codes half a
       period away, so a runt slips the divider.
     - serious
     - Registered thermometer weights and quadrant enables from the logic, one wire per step.
     - ``benches/pi_step.sp``: all 128 codes both ways with up to 200 ps of line skew at ss and ff,
       minimum pulse width and divider count.
     - covered: no edge lost or added and no divider slip at ss, tt and ff, and at ss with
       −40 °C (crossed corners); shortest ck_d pulse 395.4 ps (low phase at ss), set by the duty
       cycle, not by the steps
   * - 9
     - The whole eye map in registers is about 133,000 flops.
     - serious
     - The scan steps a register-set grid and holds one point's count until it is read.
     - Logic-bench case reading a small map; the flow prints its cell count.
     - covered: case eye_scan reads 528 points through the registers; the routed logic is
       10,064 cells with 1,349 flip-flops (``flow`` bench)
   * - 10
     - The arrays were not binary-weighted. Stage 1's bits switched 5, 5, 12 and 26 legs and
       stage 2's 7, 19, 33 and 59, so stage 1 gave the same Rs at codes 1 and 2, 9 and 10, and
       13 and 14, and stage 1's capacitor array was a fixed base with no switched unit, against
       binary-weighted arrays on the one code.
     - serious
     - Bit k switches exactly 2^k units of its array beside an optional fixed base, in all four
       arrays. The resistor arrays are conductance-binary, with 2^k identical legs for bit k and a
       switch in every leg. The equaliser tool fits within that structure and holds the delay
       step at the typical and fast corners as well as at the slow one.
     - ``ctest -R eqdesign``: the model, the written netlists and the four arrays in the tree are
       read back and fail on a non-binary or empty bit (the first lane's arrays among the cases).
       ``ctle_ac`` for ctle_boost and ctle_delay_step at every corner on the new arrays.
     - covered: every bit binary; cascade 16.47 dB at ss and −40 °C, 16.06 dB at 105 °C; delay
       step 9.47 ps worst (ff), 6.73 ps at tt, 6.96 ps at ss
   * - 11
     - ctle1, ctle2 and the arrays used res_high_po 1, 2 and 6 um wide, and Magic's generators
       draw it only at 0.35, 0.69, 1.41, 2.85 and 5.73 um, so the first stage could not be drawn
       from the kit's generators as its netlist stood.
     - serious
     - Every CTLE resistor at a generator width, sized with its heads counted: loads 5.73 um by
       3.29 um (259 Ω at tt, as before), bias divider and replica units 0.69 um, array units
       2.85 um at lengths that the equaliser tool sets from the unit's measured resistance per um.
     - ``ctest -R netcheck``: every res_high_po of ctle1, ctle2 and the four arrays at a generator
       width, failing on any other width, a missing or garbled netlist. LVS of the drawn stage.
     - covered: width test, and LVS of ctle1 and both arrays drawn from the generators
       (``signoff run signoff/ctle1.toml``)
   * - 12
     - The front end limits, so the eye at tt is flat at about ±125 mV for 300 ps. On a flat top
       sign-sign Mueller-Muller votes are random with noise, so at +200 ppm the phase drifts to
       the end of the flat top, about 100 ps from a crossing, and lock is still declared. The
       one-sided budget is 132 ps, so 0.3 UIpp is not tolerated.
     - blocker
     - The model carries each stage's large-signal transfer and the slicer's noise. The logic
       bench reports the lock point in codes from each edge, and fewer than 17 codes, or a jitter
       tolerance miss, makes the front end linear at the chosen codes. Taken instead in the
       logic: what-if parameter sets showed that a linear front end needs 13 to 30 dB less gain
       and still leaves Mueller-Muller off centre on 9 dB, so the CDR votes with the monitor at
       the crossing (bang-bang) and coasts while the monitor measures.
     - Logic-bench cases at ±200 ppm on 4, 9 and 14 dB printing the distance to each edge;
       jitter_tolerance at 4, 9 and 14 dB with the worst reported.
     - model covered: 21.0 to 32.8 codes from each edge in all nine logic-bench runs (measured
       tt set, bisecting search); jitter tolerance and the transistor lane with the codes trained
       on this logic are in the datasheet (Training and the model; Lane with trained codes)
   * - 13
     - The step search scored each code by its inner eye at ±16 monitor codes. On a clipped eye
       both probes sit on the flat top, every clipping code reads about 125 mV, and the tie goes
       to code 7 or 8, which leaves summed ISI of 0.35 on 14 dB against 0.15 at code 11.
     - serious
     - Each code is scored by its horizontal opening: threshold B at half the inner eye, the
       monitor offset walked outward on each side until it disagrees with data slicer 0, and the
       narrower side scored.
     - Logic-bench step search on 4, 9 and 14 dB: the chosen code within one step of the code
       with the widest model eye.
     - built, missing: each side is now bisected at threshold 0 from a centred, coasting phase,
       the sides in turn, and the sum of both sides is scored; 5 of 9 picks pass on the measured
       tt set. At 0 ppm a width counted in PI codes still carries the PI's nonlinearity, which
       is larger than the differences between the best codes
   * - 14
     - Switching stage 1's capacitor array with the 234 fF unit would take 15 units out at the
       top code and drop stage 1's top boost to about 6.1 dB at ss, and the cascade to about
       13.6 dB at 105 °C. Nothing judged stage 1 alone before its layout.
     - serious
     - The equaliser tool holds each stage's top-code boost at 8 dB in its slow-corner model,
       above the 7.7 dB that stage 1 needs. The fit raised stage 1's base Rs to 640 Ω and chose a
       334 fF unit that falls with the code, which keeps 8.25 dB there. The first stage has its
       own configuration of kind analog with the locked 7 dB row at ss at both temperature ends,
       run on the schematic until the stage is drawn.
     - ``signoff/ctle1.toml`` with bench ``ctle1_ac``: the stage fed through the termination and
       pad wiring and loaded by the second stage and the lane's wiring, on the schematic, then on
       the extracted stage.
     - covered on the extracted stage: 9.29 dB at −40 °C and 9.47 dB at 105 °C (7.84 and
       8.16 dB on the schematic without wire estimates)
   * - 15
     - The CPU budget did not close. Lane, model, slicer, logic and flow add up to about 155 CPU
       minutes before faults and about 200 with them, and to 247 if the lane lands at 30 CPU
       minutes a corner, which is 124 minutes on two cores against CI's 120. The first lane costs
       14 CPU seconds a bit, and 15 CPU minutes a corner needs 6.3.
     - serious
     - The lane's cost is measured against its settings first. Lane transistor part 15 CPU
       minutes a corner, model bench 8, the model-row fault on jitter_tolerance, and the whole
       ``.ci/run`` under 180 CPU minutes, printed at its end.
     - ``.ci/run``'s own CPU printout; a before-and-after lane run at one corner with the same
       codes.
     - covered: ``.ci/run`` on a clean clone of tree 7835f4f with an empty HOME printed 169.1
       CPU minutes with the extracted first stage, the logic's flow (59.2 CPU minutes on one
       thread), the drawn stage's configuration and four faults, and took 75.9 minutes on 8
       cores; the ff lane's transistor part (16.1 CPU minutes), the model's block decks (4.0 to
       5.6) and the flow stay over their own budgets (``signoff/pending``)
   * - 16
     - One-hot quadrant selects. At a quadrant boundary the phase that keeps all the weight changes
       its select line, and if the old line falls before the new one rises that phase is briefly
       deselected, so ck_d loses or splits an edge and the divider slips.
     - serious
     - Four phase enables with exactly two high (one of I/Ib, one of Q/Qb). A boundary swaps only
       the pair that carries zero weight, so the phase that carries the weight never changes its
       enable.
     - ``benches/pi_step.sp`` crosses all four boundaries in both directions with the two enables
       about 194 ps apart.
     - covered: no edge lost or split at ss, tt and ff
   * - 17
     - On short channels with a low-boost code, Mueller-Muller locks near the late edge of the eye
       (about 100 ps from the crossing on the 4 dB channel), and a search that scores the eye at the
       lock phase alone can prefer such a code.
     - serious
     - The step search scores each code by the smaller inner eye at monitor offsets of +-16 codes
       around the lock phase, and jitter tolerance is run at 4, 9 and 14 dB with the worst
       reported.
     - Model jitter tolerance at three lengths; logic-bench step-search case on the 4 dB channel.
     - the lock point no longer comes from Mueller-Muller (item 12), and the lock case passes on
       the tt, ss and ff parameter files (model); the step search still misses 4 of 9 picks at
       tt, 5 at ss and 3 at ff, after six recorded attempts (``signoff/pending``)
   * - 18
     - The demux-to-logic transfer had no agreed launch edge, so a hand-written input delay could
       show hold margin that does not exist.
     - serious
     - The demux launches data8 and err8 on falling ck250 and the logic captures on rising ck250.
       The flow's minimum and maximum input delays come from the demux bench at ss and ff,
       relative to the ck250 pin.
     - ``benches/demux.sp`` prints the launch delay range at ss and ff; the flow's SDC takes it.
     - covered: the SDC takes 2.315 ns (ff) and 2.702 ns (ss) after rising ck250, ck250's high
       time plus the launch, and the routed logic keeps 1.052 ns of setup and 2.069 ns of hold
       slack on those inputs at its slow corner (``flow`` bench; datasheet, Logic implementation)
   * - 27
     - CI took 169 CPU minutes and 76 minutes on 8 cores, and the logic's flow alone 59 CPU
       minutes on one thread, its detailed route starting from about 6,000 local violations. A
       clean clone run on 8 cores shared with other work failed when the flow passed its
       90-minute time-out, and on 2 cores the flow holds one worker for an hour while the rest
       queue on the other.
     - serious
     - CI aims at 30 minutes on 8 cores and at most 150 CPU minutes. The flow's share is 15 CPU
       minutes, and every other bench has a share of its own.
     - ``.ci/run``'s own printout of its wall and CPU minutes, once on 8 cores and once pinned to
       two (README).
     - open: the ``.ci/run`` of tree d046645 took 43.1 minutes and 140.0 CPU minutes on 8 cores,
       and that of tree 1bca030 95.1 minutes and 147.7 CPU minutes pinned to two cores; the flow
       takes 28.4 CPU minutes on one thread against its 15 and starts after the lanes, slicer
       samples and model benches (``signoff/pending``: flow_cpu_time, ci_time)
   * - 33
     - The plan's per-bench budgets added up to 148 CPU minutes before the other benches, the
       drawn stage's configuration and the faults, against a 120-minute ceiling, and 11.7 of the
       flow's 59.2 CPU minutes lay outside detailed routing.
     - serious
     - A table of shares that add up to about 140 CPU minutes with the faults, under a ceiling of
       150, with 30 minutes on 8 cores as the aim.
     - ``.ci/run``'s printout, and each bench's CPU time against its share (datasheet, CI time).
     - open: the shares are in the datasheet's CI time section; build and tests, the drawn
       stage's configuration, the slicer, the other row benches and the logic bench are within
       theirs, and the lane at ff, the model's block decks, the flow and the faults are not
       (``signoff/pending``)
