# Tristeq build, tests, benches and plots
BUILD  := build/cmake
BIN    := $(BUILD)/tools
CORNER ?= tt_27C_1v80
JOBS   ?= 4

.PHONY: all build layout test channels arrays eq-cases lane signoff plots review crossed pi-codes pi-supply-settled clean \
        supply-params supply prbs31 prbs31-crossed \
        logic-tests logic-reset logic-lint logic-unit logic-standin logic-bench logic-corners flow

all: build

# A copied tree (signoff's faults) carries a cache that names the original, whose generated
# makefiles would build there, so such a folder is started afresh.
build:
	@if [ -f $(BUILD)/CMakeCache.txt ] && \
	    ! grep -qx "CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)" $(BUILD)/CMakeCache.txt; then \
	  echo "$(BUILD) was configured for another tree; building it afresh"; rm -rf $(BUILD); \
	fi
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build $(BUILD) -j$(JOBS) $(if $(TARGET),--target $(TARGET))

test: build
	ctest --test-dir $(BUILD) --output-on-failure -j$(JOBS)

# generated sources, committed
channels: build
	$(BIN)/channel/chgen channel/board_trace.txt benches/channel

arrays: build
	$(BIN)/eqdesign/eqdesign --stage eq/ctle_stage.txt \
	  --check-stage eq/ctle_stage_tt.txt --check-stage eq/ctle_stage_ff.txt \
	  --delay-step-ps 12 --min-gain-db 17 --drawn-stage 1 \
	  $(foreach loss,04 09 14 16,--channel benches/channel/chan_$(loss)db_s21.txt) \
	  --output-dir spice --summary eq/design_summary.txt

eq-cases: build
	for loss in 4 9 14 16; do \
	  $(BIN)/eqdesign/eqdesign_line_case $$loss tests/cases/eqdesign/line_$${loss}db_s21.txt; \
	done

# The drawn first CTLE stage. Magic runs in build/layout, where it leaves its .mag files and the GDS
# of ctle1 and of both arrays.
# Both configurations read that GDS, so every target that runs signoff draws it first.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	mkdir -p build/layout
	cd build/layout && rm -f *.mag *.gds && $(MAGIC) $(CURDIR)/layout/ctle1.tcl </dev/null >magic.log 2>&1 || { tail -30 magic.log; exit 1; }
	@for cell in ctle1 ctle1_rdeg ctle1_cdeg; do test -s build/layout/$$cell.gds || { echo "no $$cell.gds"; tail -30 build/layout/magic.log; exit 1; }; done

# the logic through the stock OpenROAD flow, as the flow bench runs it
flow:
	bash flow/run.sh build/flow

# one bench at one corner while designing
lane: build layout
	signoff sim signoff/rx.toml lane --corner $(CORNER)

# design-review runs, one bench at one corner each
SIM := signoff sim signoff/rx.toml
review: layout
	for corner in tt_27C_1v80 ss_105C_1v71 ff_n40C_1v89; do $(SIM) mute_residual --corner $$corner; done
	$(SIM) ctle_ac --corner ss_105C_1v71 --at temp=-40
	$(SIM) ctle_ac --corner ss_105C_1v71 --at temp=105
	signoff sim signoff/ctle1.toml ctle1_ac --corner ss_105C_1v71 --at temp=-40
	signoff sim signoff/ctle1.toml ctle1_ac --corner ss_105C_1v71 --at temp=105
	$(SIM) pi_supply --corner ss_105C_1v71
	for corner in ss_105C_1v71 ff_n40C_1v89; do $(SIM) pi_step --corner $$corner; done
	for corner in ss_105C_1v71 ff_n40C_1v89; do $(SIM) demux --corner $$corner; done

# Crossed corners, by hand and never in CI: ss cold at both supply ends and ff hot at low supply
# on the locked corners, then the corners of review/crossed.toml. Each bench runs once a crossing.
# A miss does not stop the sweep, and the target fails at the end if any run missed or failed.
CROSSED_BENCHES := term bias_dc vga_ac decap_ac thr_dac divider slicer_timing demux mute_residual \
                   pi_supply slicer ctle_ac
CROSSED_CORNERS := ss_105C_1v71_rclow,ff_n40C_1v89_rchigh,sf_105C_1v71,fs_105C_1v71,sf_n40C_1v89,fs_n40C_1v89
crossed: layout
	status=0; \
	for bench in $(CROSSED_BENCHES); do \
	  samples=; [ $$bench = slicer ] && samples="--samples 3"; \
	  $(SIM) $$bench --corner ss_105C_1v71 --at temp=-40 --at vdd=1.71,1.89 $$samples -j 2 \
	    --out build/crossed/$$bench/ss_cold || status=1; \
	  $(SIM) $$bench --corner ff_n40C_1v89 --at temp=105 --at vdd=1.71 $$samples -j 2 \
	    --out build/crossed/$$bench/ff_hot || status=1; \
	  signoff sim review/crossed.toml $$bench --corner $(CROSSED_CORNERS) $$samples -j 2 \
	    --out build/crossed/$$bench/passives_skew || status=1; \
	done; \
	$(SIM) pi_step --corner ss_105C_1v71 --at temp=-40 -j 1 --out build/crossed/pi_step/ss_cold || status=1; \
	exit $$status

pi-codes: layout
	$(SIM) pi_codes --corner tt_27C_1v80

# the settled supply push at all ten of the screen's codes, not only its worst three (about 100
# CPU minutes, four decks at a time)
pi-supply-settled: layout
	PI_SUPPLY_CODES=screen PI_SUPPLY_JOBS=4 $(SIM) pi_supply --corner ss_105C_1v71 -j 1 \
	  --out build/pi_supply_settled

signoff: build layout
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

# The eye plot reads the run that make lane leaves, and the model-eye plot the lane runs of a
# signoff run (LANE_RUNS, by default this tree's, named in the plot by LANE_LABEL). The training
# and margin plots run the model.
LANE_RUNS ?= build/signoff/rx/spec/lane
LANE_CORNERS := tt_27C_1v80 ss_105C_1v71 ff_n40C_1v89
plots: build
	sh plots/channel_loss.sh
	sh plots/lane_eye.sh build/signoff/rx.sim.lane/spec/lane/$(CORNER) \
	  "transistors, $(CORNER): signoff sim signoff/rx.toml lane --corner $(CORNER)"
	sh plots/training_trace.sh
	sh plots/margin_scan.sh
	sh plots/model_eyes.sh $(if $(LANE_LABEL),--label "$(LANE_LABEL)") \
	  $(foreach corner,$(LANE_CORNERS),$(LANE_RUNS)/$(corner))
	$(MAKE) layout
	sh plots/layout_ctle1.sh

# Supply sensitivity on the model at tt. supply-params runs the model bench at 1.71 and 1.89 V
# (block decks, training and jitter tolerance, about 18 CPU minutes); supply trains the model at
# the three supplies with the neighbours' ripple on and at zero and draws the table. SUPPLY_LANES
# names lane runs whose transistor eyes are added as points, and SUPPLY_LABEL the runs in the plot.
SUPPLY_RUNS ?= build/supply/spec/model
SUPPLY_PARAMS ?= $(SUPPLY_RUNS)/tt_27C_1v80_vdd_1.71/model_params.txt $(LANE_RUNS)/tt_27C_1v80/model_params.txt \
                 $(SUPPLY_RUNS)/tt_27C_1v80_vdd_1.89/model_params.txt
SUPPLY_LANES ?= $(LANE_RUNS)/tt_27C_1v80
supply-params: build layout
	$(SIM) model --corner tt_27C_1v80 --at vdd=1.71,1.89 -j 1 --out build/supply

supply: build
	sh plots/supply_sensitivity.sh $(if $(SUPPLY_LABEL),--label "$(SUPPLY_LABEL)") \
	  $(foreach run,$(SUPPLY_LANES),--lane $(run)) $(SUPPLY_PARAMS)

# PRBS31 on the model at the trained codes of each lane run, random jitter and noise on
PRBS31_BITS ?= 100000000
prbs31: build
	sh benches/prbs31_sweep.sh $(PRBS31_BITS) $(foreach corner,$(LANE_CORNERS),$(LANE_RUNS)/$(corner))

# The same at two crossings, by hand: the model bench (block decks, training, jitter tolerance) at
# ss and -40 C and at ff, 105 C and 1.71 V, about 18 CPU minutes, then PRBS31 at its codes
CROSSED_MODEL := build/prbs31_crossed
prbs31-crossed: build layout
	$(SIM) model --corner ss_105C_1v71 --at temp=-40 -j 1 --out $(CROSSED_MODEL)/ss_cold
	$(SIM) model --corner ff_n40C_1v89 --at temp=105 --at vdd=1.71 -j 1 --out $(CROSSED_MODEL)/ff_hot
	sh benches/prbs31_sweep.sh --out $(CROSSED_MODEL)/prbs31 $(PRBS31_BITS) $(CROSSED_MODEL)/*/spec/model/*

# training logic: reset test, lint and synthesis, unit benches, stand-in lane
logic-tests: logic-reset logic-lint logic-unit logic-standin

logic-reset:
	sh tests/logic/reset_test.sh
	sh tests/logic/reset_test_planted.sh

logic-lint:
	sh tests/logic/lint.sh
	sh tests/logic/lint_planted.sh

logic-unit:
	sh tests/logic/unit.sh

logic-standin:
	sh tests/logic/standin.sh

# reset test and the logic bench on the model (the bench of signoff/rx.toml's logic row)
logic-bench: build
	bash benches/logic.sh

# The logic bench on the block parameters that the model bench measured at ss and ff in the last
# signoff run (build/signoff/rx), by hand and never in CI, each into build/logic-corners/CORNER.
LOGIC_CORNERS := ss_105C_1v71 ff_n40C_1v89
logic-corners: build
	status=0; \
	for corner in $(LOGIC_CORNERS); do \
	  params=build/signoff/rx/spec/model/$$corner/model_params.txt; \
	  test -s $$params || { echo "missing $$params (run signoff run signoff/rx.toml first)"; exit 1; }; \
	  mkdir -p build/logic-corners/$$corner; \
	  SIGNOFF_DIR=$(CURDIR)/build/logic-corners/$$corner bash benches/logic.sh $$params \
	    > build/logic-corners/$$corner/logic_bench.txt 2>&1 || status=1; \
	  tail -4 build/logic-corners/$$corner/logic_bench.txt; \
	done; \
	exit $$status

clean:
	rm -rf build
