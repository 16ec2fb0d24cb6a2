# eqdesign

eqdesign sizes the source degeneration of the two CTLE stages for the 16 steps of the shared
4-bit code and writes the four array netlists (spice/ctle1_rdeg.spice, ctle1_cdeg.spice,
ctle2_rdeg.spice, ctle2_cdeg.spice) and the summary table eq/design_summary.txt. The method
follows "Design Techniques for Switched-Capacitor Adaptive Line Equalizer" (Nakayama, Sato,
Kuraishi): the transfer function is fitted by iterated linear programming on summed ISI cursors
(Section III), gain and delay jumps between adjoining steps are compressed (Section IV), and
element values are rounded to integer units and scored by matched-z pole-zero deviation
(Section VI).

## Model

Each stage is a source-degenerated pair with the degeneration admittance Y between its source
nodes sa and sb:

    H(s) = gm RL / (1 + gm / (2 Y)) / (1 + s RL CL)

Y holds the resistor array's conductance, the switched capacitors with their switch resistance
in series, the residual capacitance of the off branches, and half of the parasitic capacitance
at each source node. That parasitic is the stage's own (source_f), the estimated wires, and the
poly-to-substrate capacitance of the resistor legs. An open leg hangs its whole half-chain of
units and the switch junction on sa and on sb, and a conducting leg adds about half of its
half-chain, because its switch sits at a differential ground. At the top code most legs are
open, so this term sets the zero there. With an ideal Rs and Cs the model reduces to the zero
1/(Rs Cs) and the pole (1 + gm Rs/2)/(Rs Cs). All
stage and unit values come from eq/ctle_stage.txt at the slow corner (ss_105C_1v71), so the top
code is sized with the slow corner's gm. `eqdesign --help` lists every key of that file.

Code k is fitted to a channel whose loss at 1 GHz is 4 + 12k/15 dB. Channels between the
tabulated lengths are made by blending log magnitude and unwrapped phase of the two nearest S21
tables, which is exact for a matched line of changing length. The pulse is a 500 ps NRZ bit
with 60 ps linear edges. Its response is sampled at its peak and at -2 to +5 UI from it, and the
figure of merit of a code is the sum of the absolute cursors over the main cursor.

## Fit

We fit in three steps, each by iterated LP with GLPK's simplex. The cursors are linearised
around the present element values by forward differences, each absolute value is split into
two non-negative slacks, and a trust region bounds the step. A step is kept only when the true
merit falls, otherwise the region shrinks.

1. Every code alone, with a free Rs and Cs per stage. The direction in which Cs moves from code
   0 to code 15 sets whether each capacitor bit is switched on by c_k or by cb_k.
2. All codes together, with Rs and Cs monotonic in the code, the group delay and the gain at
   1 GHz of adjoining codes within their limits, and each stage's boost at the top code above
   its floor. These limits enter as penalised slacks.
3. The unit counts of the four binary arrays themselves, started from a least-error projection
   of step 2. Each bit must be at least the sum of the bits below it, which makes every element
   monotonic over all 16 codes, carries included. The number of resistor units in series in
   each half-leg is then chosen so that the top code's Rs is made of about ten legs, and the
   arrays are refitted with that leg.

The fits work 2 ps, 0.2 dB and 0.25 dB inside the delay, gain and boost limits, because one
unit moves a zero by several percent and the rounding needs that room.

## Rounding

The continuous unit counts are rounded, and every combination of plus or minus three units on
the five counts of one array is tried, array by array, until no pass improves. A candidate is
scored by the sum over codes and stages of |x - x_R| / |1 - x|, where x = exp(s T) is a zero
or pole of the fit after matched z-mapping at the 500 ps bit time and x_R the rounded one.
Candidates inside every limit (gain at 1 GHz within 0.3 dB of the fit at each code, delay and
gain steps, top-code boost) are ranked by that score alone. When none is inside, the excess is
added to the score. Ties go to the smaller unit counts, so the result does not depend on the
order in which candidates are offered.

The summary reports the worst error of Rs or Cs between the rounded and the fitted arrays, and
says NOT MET when it exceeds the tolerance (5 %). An Rs error is relative to Rs. A Cs error is
relative to the whole capacitance between the sources, because Cs itself can be close to zero
at the top codes, where the parasitics set the zero.

## Array netlists

| array | structure |
|---|---|
| ctleN_rdeg | always-on base legs plus one branch per code bit between sa and sb. A leg is a chain of res_high_po units, an nfet_01v8 switch with its gate on cb_k, and a second chain, so the branch opens as the code rises and Rs rises. |
| ctleN_cdeg | a fixed base capacitance on each side plus one branch per bit and side: cap_mim_m3_1 units from sa (or sb) to a switch to vss, gate on c_k or cb_k. Each side carries twice the differential Cs. |

Every device carries the reason for its size, every switch its junction areas, and each array
an estimated wire load on sa and sb. All four files share the ports
`sa sb c0 c1 c2 c3 cb0 cb1 cb2 cb3 vss`. The CTLE blocks make cb from c.

## Running

From the repository root, after the CMake build:

    build/cmake/tools/eqdesign/eqdesign --stage eq/ctle_stage.txt \
        --channel benches/channel/chan_04db_s21.txt --channel benches/channel/chan_09db_s21.txt \
        --channel benches/channel/chan_14db_s21.txt --channel benches/channel/chan_16db_s21.txt \
        --output-dir spice --summary eq/design_summary.txt

A run takes about four minutes on one core. The tests (`ctest -R eqdesign`) cover the pulse,
delay and boost against known answers, a channel that is the inverse of a known two-stage
setting times a raised-cosine pulse (the fit must find that setting within 1 %), the rounding
choice with unequal candidates offered in both orders, the array and netlist structure, a short
whole run, and missing or garbled inputs, which must fail with a clear message.

One case is a listed miss and is registered as an expected failure. With a raised cosine of
roll-off 0.5, whose band ends at 1.5 GHz, the fit stops 3 to 4 % from the known stage-2 zero and
pole (the limit is 3 %) with the ISI already below 2e-3, because the ISI hardly changes along
that direction. With roll-off 1 the same fit lands within 1e-5.
