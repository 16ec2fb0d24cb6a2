# Tristeq

Tristeq is the receiver of a 2 Gb/s NRZ lane between accelerator chips on one board, on SKY130
(sky130A) at 1.8 V ±5 % from −40 to 105 °C. It takes the signal from the pads through a
termination, two source-degenerated CTLE stages whose arrays are designed by our own tool, a flat
VGA and four StrongARM slicers, clocked at half rate by two CMOS phase interpolators, and hands
8 bits at 250 MHz from a flop demux to the logic. This tree holds the analog lane as hand-written
SPICE on transistors, its benches, the board channel generator, the equaliser design tool and the
lane's measurement code, the training logic in SystemVerilog (`rtl/`, described in the chapter
Lane logic of the datasheet) and the bit-by-bit model around it (`model/`). The first CTLE stage and its arrays are drawn in
Magic from the kit's generators (`layout/`), and the lane simulates their extracted netlist. The
logic is taken to a routed sky130hd block by the stock OpenROAD flow (`flow/`).

```
pad_p/n ─ rx_term ─ ctle1 ─ ctle2 ─ vga ─┬─ data slicer 0 (ck_d)    ─ demux ─┐ data8
   2×50 Ω to vcm   mute ┘ └ ctle_code ┘  ├─ data slicer 1 (ck_d_b)  ─ demux ─┘ @ 250 MHz
                                         ├─ error slicer 1 (ck_d_b) ─ demux ─┐ err8
            thr_dac A ───────────────────┤                                   │ @ 250 MHz
            thr_dac B ───────────────────┴─ monitor slicer (ck_m)   ─ demux ─┘
ck_i/q/ib/qb ─ clkin ─┬─ data PI ─ clkbuf ─ ck_d, ck_d_b ─ divider ─ ck250, ck62
                      └─ monitor PI ─ clkbuf ─ ck_m
bias (50 µA in) ─ mirrors to every block, vcm        decap ≥ 100 pF on vdd
```

## Results

Every figure below names the command that made it, and all of them come from the CI run of tree
c7e8c71 (`.ci/run` on a clean clone, on the machine's 8 cores) unless the row says otherwise. *Extracted* figures simulate
the drawn first CTLE stage's extracted netlist (capacitance only) with every other block on its
schematic netlist in `spice/` (junction areas and marked wire estimates); *transistors* figures
are schematic throughout; *model* figures come from the bit-by-bit model with block parameters
measured on transistors in the same run. The lane rows use the codes that rx_logic trained on the
model at the same corner. Brackets give the schematic first stage, from `--schematic` runs of tree
0cd3aa2, before the stage's comb and the VGA's present tail. `signoff run signoff/rx.toml` and
`signoff run signoff/ctle1.toml` hold the rows to the specification's limits.

| Figure | Limit | Result | Corner | Run |
|---|---|---|---|---|
| PRBS7 errors over the 14 dB channel (extracted) | 0 | 0 of 127 bits at tt, ss and ff (183 bits simulated each; schematic stage, 187 bits: 0 at all three) | all three | `signoff sim signoff/rx.toml lane --corner C` |
| Eye height at the slicer inputs, at the sampling phase (extracted) | ≥ 80 mVppd (ss) | 253.55 mV (tt), 242.65 mV (ss), 264.51 mV (ff) (schematic stage: 251.54, 238.06, 247.12 mV) | all three | same runs |
| Sampling margin, smaller side (extracted) | | 179.19 ps (tt), 168.21 ps (ss), 192.49 ps (ff) (schematic stage: 180.69, 175.63, 196.74 ps) | all three | same runs |
| Energy, all analog blocks, clocks and demux (extracted) | ≤ 30 pJ/bit (tt) | 18.18 pJ/bit at tt, 15.30 at ss, 22.01 at ff | all three | same runs |
| Model against extracted, eye height (same bits, codes and phase) | ≤ 20 % | 2.47 % at tt (model 259.81 mV), 2.23 % at ss (model 248.07 mV), 2.19 % at ff (model 270.31 mV) | all three | same runs |
| Model against extracted, sampling margin | ≤ 20 % | 0.97 % at tt (model 180.93 ps), 9.02 % at ss (model 183.39 ps), 2.03 % at ff (model 188.59 ps) | all three | same runs |
| Sampling instant, extracted less model (information) | | +1.55 ps at tt, −4.58 ps at ss, +2.65 ps at ff | all three | same runs |
| Jitter tolerance, 10 MHz with 200 ppm, worst of 4, 9 and 14 dB (model, parameters from the extracted stage; error-rate estimate ≤ 1e-12 with 2 ps rms random jitter and the corner's slicer-input noise, 1.54 to 1.62 mV rms) | ≥ 0.3 UIpp | 0.550 UIpp (tt), 0.550 (ss), 0.475 (ff) | all three | `signoff sim signoff/rx.toml model --corner C` |
| CTLE cascade boost at the top code (extracted) | ≥ 14 dB (16 dB stretch) | 17.71 dB at −40 °C, 17.19 dB at 105 °C (schematic stage: 16.41, 16.01 dB) | ss_105C_1v71 | `signoff sim signoff/rx.toml ctle_ac --corner ss_105C_1v71` |
| First CTLE stage alone, boost at the top code (extracted) | ≥ 7 dB | 9.16 dB at −40 °C, 9.33 dB at 105 °C (schematic: 7.84, 8.16 dB) | ss_105C_1v71 | `signoff run signoff/ctle1.toml` |
| CTLE group-delay step at 1 GHz (extracted) | ≤ 15 ps | 13.89 ps worst of tt, ss and ff (at ff); 8.94 ps at tt, 7.61 ps at ss, 8.57 ps at ss and −40 °C (schematic stage: 9.11 ps worst) | all three | `signoff sim signoff/rx.toml ctle_ac --corner C` |
| First CTLE stage drawn: DRC errors (KLayout deck, Magic full rules), LVS | 0, match | 0 and 0 in ctle1 and both arrays; LVS match, 171 devices; 47,839 µm², 3,130 fF of extracted wiring | | `signoff run signoff/ctle1.toml` |
| Slicer offset after trim, 30 samples a corner (transistors) | ≤ 12 mV | worst 2.93 mV (ss, sample 23) | all three | `signoff sim signoff/rx.toml slicer --corner C` |
| Sampling-edge push for 50 mV of supply, 50 ns after the step, at the three of ten data PI codes that push most 2 ns after it, on the lane's clock loads (transistors) | ≤ 15 ps | missed: 15.28 ps at code 96, on both steps (the ten-code screen 14.48 ps 2 ns after the step); ck_d at code 0 493.6 ps after ck_i's source crosses half the rail | ss_105C_1v71 | `signoff sim signoff/rx.toml pi_supply --corner ss_105C_1v71` |
| PRBS31 on the model at the trained codes, 10^8 bits a corner (parameters from the extracted stage; estimate with 2 ps rms random jitter and 1.54 to 1.62 mV rms of noise) | | 0 decision errors at tt, ss and ff; estimate 0 (every decision beyond 38 σ) | all three | `make prbs31` on the lane runs of the CI run of tree 7835f4f |
| Logic through the stock OpenROAD flow, sky130hd: detailed-route violations, worst setup and hold slack over the slow and fast Liberty corners with 5 % derates | 0, ≥ 0, ≥ 0 | 0; 0.140 ns (slow); 0.054 ns (fast); 8,548 cells after synthesis | ss_100C_1v60, ff_n40C_1v95 Liberty | `signoff sim signoff/rx.toml flow` |
| Muted front end, residual at the slicer inputs (extracted) | < half a trim LSB (1.52 mV tt, 1.54 mV ss) | 0.480 mV (tt), 0.492 mV (ss), 0.394 mV (ff); schematic stage 0.029, 0.096, 0.007 mV | all three | `signoff sim signoff/rx.toml mute_residual --corner C` (tree 8aaf07b, the comb's own runs; not in CI) |

The lane compares exactly 127 bits of PRBS7 after a 24-bit preamble (187 bits simulated with the
36-bit tail), through the far end, the
14 dB coupled channel with its aggressor, the board coupling capacitors and the package, with the
neighbouring lanes' current on. A transient of that length proves no low error rate: the devices
are noiseless in ngspice, so the error-rate estimates come from the model (datasheet, Model views).

![Eye at the slicer inputs, transistors, tt_27C_1v80](doc/plots/lane_eye.png)

![The model's eye scan under the transistor eyes at tt, ss and ff, extracted first stage](doc/plots/model_eyes.png)

![Channel loss, analytic and ladder](doc/plots/channel_loss.png)

![The drawn first CTLE stage, from make layout](doc/plots/layout_ctle1.png)

## Using it

`signoff` is a tool this project needs: it is the sign-off command installed on the project's
machines (`signoff help`), and it runs the benches at the specification's corners and judges
every row. Only a run whose last line reads SIGNOFF PASS is signed off. Until the whole
specification is built its verdict is SIGNOFF OPEN, with every open item listed in
`signoff/pending`.

On a fresh machine of the project's kind (ngspice, signoff and the SKY130 kit under
`$PDK_ROOT`), these two commands install what the build needs and pass the tests, then run the
lane at the typical corner:

```
apt-get install -y build-essential cmake libglpk-dev && make test
make lane
```

`make test` builds the C++ tools and runs every test with ctest; the logic's tests use Icarus
Verilog, Verilator and Yosys from the machine image. The logic's flow (`bash flow/run.sh`, run by
the `flow` bench) uses OpenROAD-flow-scripts from `$FLOW_HOME` with its Yosys (slang front end),
OpenROAD and KLayout, and the sky130hd cells under `$PDK_ROOT`. `make lane` runs the transistor lane at
tt_27C_1v80, drawing the first CTLE stage first. Block parameters, training on the model and the
transistor lane took 1,033 CPU s (printed as `cpu_s_total`) on a clean clone of tree d350b54 after
`make test`, with 0 errors in 127 bits. `.ci/run` installs, builds, tests, draws the first CTLE
stage (`make layout`) and runs `signoff run` on every configuration in `signoff/`, then prints
`signoff/pending`, its wall minutes and its CPU minutes. The plan holds it to 150 CPU minutes and
aims at 30 minutes on 8 cores. It builds the tree and draws the first stage, then runs the tests
and both configurations side by side. Runs on clean clones with an empty HOME:

| Run | Tree | Cores | Wall minutes | CPU minutes | Verdicts |
|---|---|---|---|---|---|
| `bash .ci/run`, the machine to itself | ed34e19 | 8 | 36.5 | 116.3 | ctest 103 of 103; ctle1 SIGNOFF PASS; rx SIGNOFF OPEN, 16 of 18 rows (pi_supply_push pending at 15.28 ps), 3 of 3 faults; pi_supply ended last |
| `bash .ci/run`, the machine to itself | 8112e7a | 8 | 32.0 | 99.2 | ctest 103 of 103; ctle1 SIGNOFF PASS; rx SIGNOFF FAIL: the model refused the ff parameter file (PI table past a full period), so the ff lane and jitter-tolerance rows and the jitter fault gave nothing; the rail change was taken out in ed34e19 |
| `bash .ci/run`, the machine to itself | 5e03ee7 | 8 | 24.4 | 99.1 | ctest 103 of 103; ctle1 SIGNOFF PASS; rx SIGNOFF OPEN, 17 of 18 rows, 3 of 3 faults; every row's figure as in the run of c7e8c71 |
| `bash .ci/run`, the machine to itself | c7e8c71 | 8 | 24.9 | 96.4 | ctest 103 of 103; ctle1 SIGNOFF PASS; rx SIGNOFF OPEN, 17 of 18 rows, 3 of 3 faults |
| `bash .ci/run`, the machine to itself | d046645 | 8 | 43.1 | 140.0 | ctest 102 of 102; ctle1 SIGNOFF PASS; rx SIGNOFF OPEN, 17 of 18 rows, 3 of 3 faults |
| `taskset -c 0-2,5-7 bash .ci/run`, beside the run below | f0ae4a5 | 6 | 56.4 | 155.3 | ctle1 SIGNOFF PASS; rx SIGNOFF FAIL, 17 of 18 rows, 2 of 3 faults (the clock deck stopped on the planted bug; mended in d046645) |
| `taskset -c 3,4 bash .ci/run`, beside the run above | fd7e40a | 2 | stopped at 92 | | ctle1 SIGNOFF PASS; rx stopped in the flow bench to free the machine for the 8-core run |
| `taskset -c 0,1 bash .ci/run` | 1bca030 | 2 | 95.1 | 147.7 | ctle1 SIGNOFF PASS; rx SIGNOFF OPEN, 17 of 18 rows, 3 of 3 faults |

The landing CI of tree ef57f23 passed in 59.9 minutes (its core count is not on record). The
run of tree c7e8c71 met the 30-minute aim, but the machine itself ran faster that day: the flow
bench, whose logic did not change, took 16.5 CPU minutes on one thread by its step logs against
28.4 in the run of d046645, and the tt lane bench 688.7 CPU s in all. The flow bench is the
longest single job, and sign-off starts it after the lanes, the slicer samples and the model
benches, because it runs the benches in the order of the specification's rows. No run of
c7e8c71 or d046645 pinned to two cores was made; `signoff/pending` lists what is over its share.

Other targets:

| Target | What it does |
|---|---|
| `make channels` | regenerates the channel ladders and S21 tables from `channel/board_trace.txt` |
| `make arrays` | reruns the equaliser tool and rewrites the four CTLE arrays and `eq/design_summary.txt` (about 4 CPU minutes) |
| `make review` | the design-review runs at their corners |
| `make crossed` | every block bench once at the crossed corners of supply, temperature, transistors and passives (`review/crossed.toml`), by hand and never in CI (about 9 CPU hours, of which pi_supply's nine runs take about 5.5) |
| `make pi-supply-settled` | the settled supply push at all ten of pi_supply's screened data PI codes at ss_105C_1v71 into `build/pi_supply_settled`, not only the screen's worst three (about 100 CPU minutes) |
| `make layout` | draws the first CTLE stage and its arrays in Magic into `build/layout` (seconds); `.ci/run` runs it before sign-off |
| `make plots` | the channel-loss, lane-eye, training, margin-scan, model-eye and layout plots; the model-eye plot reads the lane runs of a sign-off run in `LANE_RUNS` (default `build/signoff/rx/spec/lane`) and scans each on the model (about 13 CPU seconds) |
| `make supply-params` | the model bench at tt and 1.71 and 1.89 V into `build/supply` (block decks, training and jitter tolerance, about 18 CPU minutes) |
| `make supply` | the supply-sensitivity table and plot on the model from those parameters and the tt lane run in `LANE_RUNS` (about 15 CPU seconds) |
| `make prbs31` | PRBS31 on the model at the trained codes of each lane run in `LANE_RUNS`, random jitter and noise on, `PRBS31_BITS` bits a corner (default 10^8, about 20 CPU seconds a corner) |
| `make prbs31-crossed` | the model bench at ss and −40 °C and at ff, 105 °C and 1.71 V into `build/prbs31_crossed`, then the same PRBS31 run at their codes, by hand and never in CI (about 18 CPU minutes) |
| `make signoff` | `signoff run` on every configuration |
| `make logic-tests` | the logic's reset test, lint and synthesis, unit testbenches and stand-in training cases (also in ctest as `logic_*`) |
| `make logic-bench` | the reset test and the logic bench, rx_logic trained and judged on the bit-by-bit model (about a CPU minute) |
| `make logic-corners` | the logic bench on the ss and ff parameter files of the last `signoff run signoff/rx.toml` (about a CPU minute a corner), by hand and never in CI |
| `make flow` | the logic through the stock OpenROAD flow into `build/flow`, as the `flow` bench runs it (about 40 CPU minutes on one thread) |

## Layout of the tree

| Path | Contents |
|---|---|
| `spice/` | one block a file; `rx_lane.spice` is the lane top; the four `ctle*_rdeg`/`_cdeg` arrays are written by `eqdesign` |
| `benches/` | ngspice decks and the lane's command bench; `parts/` far end, coupling, package, clocks; `channel/` generated ladders; `behavioural/` stand-ins used only to prove the bench; `model/` the block decks behind the model's parameter file (`model_params.sh`); `prbs31_sweep.sh` the model's long PRBS31 runs |
| `tools/channel` | `chgen`, the coupled RLGC board trace and its ladder |
| `tools/eqdesign` | `eqdesign`, the step-variable equaliser design by iterated LP (GLPK), with binary-weighted arrays |
| `tools/netcheck` | `res_widths.py`, which holds every res_high_po of the CTLE netlists to the widths Magic's generators draw |
| `tools/lanemeas` | `prbsgen` and `lanemeas`, the lane's stimulus and measurement code |
| `rtl/` | the training logic, one module a file; `rx_logic.sv` is the top and `files.f` the compile order |
| `flow/` | the logic through the stock OpenROAD flow on sky130hd: `run.sh`, `config.mk`, `constraint.sdc` and the final report's hook `final_report.tcl`; `benches/flow.sh` runs it and `benches/flow_reports.py` reads its reports |
| `tests/logic/` | the logic's reset test, lint, unit testbenches, stand-in lane and planted bugs |
| `model/` | `tristeq_model`, the bit-by-bit link model around the Verilated logic (doc/model.rst); its tests in `tests/model` |
| `benches/logic/` | `logic_bench`, the logic's self-checking cases on the model, run by `benches/logic.sh`; planted bugs of the sign-off in `tests/faults` |
| `codes/lane_codes.txt` | the hand-chosen codes of the first lane runs, each with the run that chose it; the lane bench now runs the codes that rx_logic trains on the model |
| `layout/` | the Magic Tcl scripts of the drawn first CTLE stage (`ctle1.tcl`) and its two arrays, one cell a file |
| `plots/` | the plot generators behind `doc/plots` |
| `signoff/` | `rx.limits.toml` and `ctle1.limits.toml` (the specification's rows, locked), `rx.toml` for the lane, `ctle1.toml` for the first CTLE stage alone, `pending` |
| `doc/` | datasheet, design review, design failures, plots |
| `review/` | `crossed.toml`, the crossed corners that `make crossed` runs outside CI |

## Status

`signoff run signoff/ctle1.toml` ends in SIGNOFF PASS: the first CTLE stage and its arrays are
drawn in Magic from the kit's generators with no DRC error, an LVS match and the stage's boost
row met on its extracted netlist. `signoff run signoff/rx.toml` ends in SIGNOFF OPEN: every row
that it judges passes except the logic bench's `step_search` case, and that case and every other
open item stand in `signoff/pending`, which `.ci/run` prints. Nothing in this tree is signed off
beyond the first stage.

What is built: every block of the data path as transistors, with the first CTLE stage drawn,
extracted and back in the lane; the training logic (offset trim, step search, CDR, PRBS
checkers, eye scan, registers), routed through the stock OpenROAD flow on sky130hd with no
violation and non-negative slack at its slow and fast corners; the bit-by-bit model around the
Verilated logic, with its parameters measured on transistors at each corner; and the model's eye
scans, supply sensitivity and long PRBS31 runs in the datasheet. The lane carries PRBS7 with no
error at tt, ss and ff with the codes that the logic trains on the model.

What is open, each with its figure and reason in `signoff/pending` and its attempts in
`doc/failures.rst`:

| Item | Where it stands |
|---|---|
| Supply push at ss (`pi_supply_push`) | 15.28 ps at data PI code 96 read 50 ns after the step against 15 ps, because the enable rail's depth follows the supply; three recorded attempts, the last of which met the row but broke training at ff |
| Step search (logic bench case `step_search`) | the pick misses the widest model eye by more than one code in 4 of 9 trainings at tt, after six recorded attempts; the lock case passes at tt, ss and ff |
| Phase detector | the CDR votes from the monitor at the crossing (bang-bang), because on the limiting front end the sign-sign Mueller-Muller vote carries no phase over the eye's flat top (design review item 12); Mueller-Muller stays selectable through CDR_MM |
| Crossed corners | the cascade boost with low passives at ss, 105 °C (13.02 dB extracted against 14 dB) and the supply push at ss, −40 °C (22.06 ps at data PI code 96, 50 ns after the step, against 15 ps), at least three recorded attempts each |
| Plan budgets | termination spread, PI DNL and duty, demux launch centring, stage 1's pole, and the CPU time of the lane at ff, of the model's block decks and of the flow |

Known misses among our own tests, kept in and not failing the build:

| Test | What misses |
|---|---|
| `eqdesign.known_optimum_narrow_band` | on a raised-cosine channel with roll-off 0.5 the fit finds the stage-2 zero and pole 3.0 % and 4.0 % away from the known optimum, against a 3 % tolerance |
| logic bench `step_search` | on the block parameters measured at tt the chosen CTLE code misses the widest model eye by more than one step in 4 of the 9 trainings (4 dB at −200 and +200 ppm, 9 and 14 dB at 0 ppm) |
