# Lane logic on sky130hd through the stock flow (flow/run.sh sets TRISTEQ_ROOT)
export DESIGN_NAME     = rx_logic
export DESIGN_NICKNAME = rx_logic
export PLATFORM        = sky130hd

# sources through Yosys's built-in slang front end
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(addprefix $(TRISTEQ_ROOT)/,$(shell cat $(TRISTEQ_ROOT)/rtl/files.f))
export SDC_FILE           = $(TRISTEQ_ROOT)/flow/constraint.sdc
export SYNTH_ARGS         = -noabc

# The six-input a222oi_1 drew seven detailed-route violations a cell at its pins.
export DONT_USE_CELLS = sky130_fd_sc_hd__a222oi_1

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.45
export OR_SEED          = 1
export GPL_TIMING_DRIVEN = 0

# One free site each side of every cell keeps neighbouring pins apart. Pin access then has no
# abutting cells to check in pairs, and the detailed route starts with fewer met1 shorts.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# both corners repaired in one session
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# The register read path lost 350 ps between the global route's estimate and the extracted
# detailed route, so setup is repaired to 0.3 ns.
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.3

# global route
# The stock antenna repair after global routing is left out, because its jumpers are not kept
# by the detailed route. flow/antenna_margin.tcl repairs with diodes instead.
export FASTROUTE_TCL         = $(TRISTEQ_ROOT)/flow/fastroute.tcl
export SKIP_ANTENNA_REPAIR   = 1
export POST_GLOBAL_ROUTE_TCL = $(TRISTEQ_ROOT)/flow/antenna_margin.tcl

# detailed route
# The detailed route takes the access points that global routing worked out instead of working
# them out again, and flow/antenna_route.tcl repairs antennas after it in place of the stock
# loop, which would reroute with the same arguments and find no access for new diodes.
export DETAILED_ROUTE_ARGS          = -or_seed $(OR_SEED) -verbose 1 -no_pin_access
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export POST_DETAIL_ROUTE_TCL        = $(TRISTEQ_ROOT)/flow/antenna_route.tcl

# The flow's own metrics reports after floorplan, placement, clock tree and global route are
# not read by anything here.
export SKIP_REPORT_METRICS = 1

# per-corner worst paths in reports/.../6_corners.rpt
export POST_FINAL_REPORT_TCL = $(TRISTEQ_ROOT)/flow/final_report.tcl
