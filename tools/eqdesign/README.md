# eqdesign

eqdesign sizes the source degeneration of the two CTLE stages for the 16 steps of the shared
4-bit code and writes the four array netlists (spice/ctle1_rdeg.spice, ctle1_cdeg.spice,
ctle2_rdeg.spice, ctle2_cdeg.spice) and the summary table eq/design_summary.txt. The method
follows "Design Techniques for Switched-Capacitor Adaptive Line Equalizer" (Nakayama, Sato,
Kuraishi): the transfer function is fitted by iterated linear programming on summed ISI cursors
(Section III), gain and delay jumps between adjoining steps are compressed (Section IV), and
element values are rounded to whole units and scored by matched-z pole-zero deviation
(Section VI).

## Arrays

Every array is binary-weighted: code bit k switches exactly 2^k identical units, beside a fixed
base that no bit touches. The resistor arrays are conductance-binary, so each code step opens one
leg's conductance and Rs rises with the code.

| array | structure |
|---|---|
| ctleN_rdeg | a base of parallel legs, each two res_high_po units of the base's own length in series, and 2^k legs for bit k. A switched leg is one unit (or a chain), an nfet_01v8 switch with its gate on cb_k, and a second unit, so the switch sits at the source-node common mode. Every leg has its own switch and opens when its bit is set. |
| ctleN_cdeg | a fixed base of 10 um by 10 um cap_mim_m3_1 units on each side, and for bit k 2^k square units of the array's own size from sa (or sb) to a switch to vss, gates on c_k (Cs grows with the code) or on cb_k (Cs falls). Each side carries twice the differential Cs, and each switch is scaled to its unit. |

Every resistor is at the stage file's unit width, which must be one that Magic's generators
draw (0.35, 0.69, 1.41, 2.85 or 5.73 um). The tool chooses each array's unit length, the base
leg count and length, the capacitor unit's side and the base count. Lengths and sides snap to a
0.01 um grid, resistor units stay within 0.5 to 10 um and capacitor units within 2 to 30 um.

Every device carries the reason for its size, every switch its junction areas, and each array
an estimated wire load on sa and sb. All four files share the ports
`sa sb c0 c1 c2 c3 cb0 cb1 cb2 cb3 vss`. The CTLE blocks make cb from c. Before the netlists are
written, each one is read back and the tool stops if any bit does not switch exactly 2^k units.

## Model

Each stage is a source-degenerated pair with the degeneration admittance Y between its source
nodes sa and sb:

    H(s) = gm RL / (1 + (gm + gmb + gds) / (2 Y + gtail)) / (1 + s RL CL)

The body transconductance gmb and output conductance gds of the input device add to gm at the
source node, and each tail's output conductance gtail shunts its half of the degeneration. These
terms matter most where a large Rs meets a small Cs at the top codes, where they are worth about
1 dB a stage. Y holds the resistor legs' conductance, the switched capacitors with their switch
resistance in series, the residual capacitance of the off branches, and half of the parasitic
capacitance at each source node. That parasitic is the stage's own (source_f), the estimated
wires, and the poly-to-substrate capacitance of the resistor legs. An open leg hangs its whole
half-chain and the switch junction on sa and on sb, and a conducting leg adds about half of its
half-chain, because its middle sits at a differential ground.

Unit values scale with their size from figures measured at two sizes: a res_high_po unit is
R(l) = R(l0) + r (l - l0) with its heads counted, and a square MIM unit of side a is
C = ca (a + grow)^2. All stage and unit values come from eq/ctle_stage.txt at the slow corner
(ss_105C_1v71), so the top code is sized with the slow corner's gm. `eqdesign --help` lists every
key of that file.

Code k is fitted to a channel whose loss at 1 GHz is 4 + 12k/15 dB. Channels between the
tabulated lengths are made by blending log magnitude and unwrapped phase of the two nearest S21
tables, which is exact for a matched line of changing length. The pulse is a 500 ps NRZ bit
with 60 ps linear edges. Its response is sampled at its peak and at -2 to +5 UI from it, and the
figure of merit of a code is the sum of the absolute cursors over the main cursor.

## Check corners

The delay-step row holds at every corner, and the array's steps grow at the fast corner, where
the poly, the MIM and the switches all move the zeros up. Each `--check-stage` file gives the
same figures at another corner (eq/ctle_stage_tt.txt and eq/ctle_stage_ff.txt), and the array
fit and the rounding keep the delay step within its limit at those corners too. The arrays'
geometry is the same at every corner, only the unit and stage values change.

## Fit

We fit in three steps, each by iterated LP with GLPK's simplex. The cursors are linearised
around the present values by forward differences, each absolute value is split into two
non-negative slacks, and a trust region bounds the step. A step is kept only when the true merit
falls, otherwise the region shrinks.

1. Every code alone, with a free Rs and Cs per stage. The direction in which Cs moves from code
   0 to code 15 sets whether each capacitor array is switched on by c_k or by cb_k.
2. All codes together, with Rs and Cs monotonic in the code, the group delay and the gain at
   1 GHz of adjoining codes within their limits, the gain at 1 GHz above its floor
   (`--min-gain-db`), and each stage's boost at the top code above its floor. These limits
   enter as penalised slacks.
3. The binary arrays themselves, four values a stage: the base conductance, the switched legs'
   unit length, the base capacitor count and the switched capacitor unit. The start is the
   least-error projection of step 2 onto G(k) = Gbase + (15 - k) Gleg and
   C(k) = Cbase + m(k) Cunit, and a second start projects the generic seed, because step 2 can
   end far from any binary array. Each start is fitted at the slow corner and then again with
   the check corners, and the lower merit is kept.

The fits work 2 ps, 0.2 dB and 0.25 dB inside the delay, gain and boost limits, because the
rounding needs that room.

## Rounding

Counts are rounded and sizes snapped to the grid. Then every combination of plus or minus three
steps on one array's values (base legs, base unit length and leg unit length; base capacitor
count and capacitor unit side) is tried, array by array, until no pass improves. A new base leg
count takes the unit length that keeps the base's conductance. A candidate is scored by the sum
over codes and stages of |x - x_R| / |1 - x|, where x = exp(s T) is a zero or pole of the fit
after matched z-mapping at the 500 ps bit time and x_R the rounded one. Candidates inside every
limit (gain at 1 GHz within 0.3 dB of the fit at each code, its floor, delay and gain steps at
every corner, top-code boost) are ranked by that score alone. When none is inside, the excess is
added to the score. Ties go to the smaller values, so the result does not depend on the order in
which candidates are offered.

The summary reports the worst error of Rs or Cs between the rounded and the fitted arrays, and
says NOT MET when it exceeds the tolerance (5 %). An Rs error is relative to Rs. A Cs error is
relative to the whole capacitance between the sources, because Cs itself can be close to zero.

## Running

From the repository root, `make arrays` runs:

    build/cmake/tools/eqdesign/eqdesign --stage eq/ctle_stage.txt \
        --check-stage eq/ctle_stage_tt.txt --check-stage eq/ctle_stage_ff.txt \
        --delay-step-ps 12 --min-gain-db 17 \
        --channel benches/channel/chan_04db_s21.txt --channel benches/channel/chan_09db_s21.txt \
        --channel benches/channel/chan_14db_s21.txt --channel benches/channel/chan_16db_s21.txt \
        --output-dir spice --summary eq/design_summary.txt

The 12 ps limit leaves 3 ps to the specification's 15 ps for the model's error, and the 17 dB
floor keeps the top codes' gain at 1 GHz near that of the lower codes. A run takes about two
minutes on one core.

The tests (`ctest -R eqdesign`) cover the pulse, delay and boost against known answers (the
body, output and tail conductances included), a channel that is the inverse of a known two-stage
setting times a raised-cosine pulse (the fit must find that setting within 1 %), the rounding
choice with unequal candidates offered in both orders, the binary structure of the model and of
the written netlists, the four arrays in the tree read back from their files, a short whole run
whose netlists are read back the same way, and missing or garbled inputs, which must fail with a
clear message. The binary check fails on the first lane's arrays (bits of 5, 5, 12 and 26 legs,
and a capacitor array with no switched unit), on a bit with one leg too few, on an empty bit, on
legs of unequal units and on a garbled netlist, each kept in tests/cases/eqdesign.

One case is a listed miss and is registered as an expected failure. With a raised cosine of
roll-off 0.5, whose band ends at 1.5 GHz, the fit stops 3 to 4 % from the known stage-2 zero and
pole (the limit is 3 %) with the ISI already below 2e-3, because the ISI hardly changes along
that direction. With roll-off 1 the same fit lands within 1e-5.
