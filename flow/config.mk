# uvula_ctrl through OpenROAD-flow-scripts ($FLOW_HOME), platform ihp-sg13g2, to a routed, finished
# block (6_final). Run by flow/flow.sh (make flow), which sets WORK_HOME to build/flow, so that the
# flow writes nothing into $FLOW_HOME.
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = uvula_ctrl
export PLATFORM    = ihp-sg13g2

# Every module uvula_ctrl instantiates (mash_ratio.sv is the closed-loop deck's stand-alone
# modulator, not part of uvula_ctrl).
export VERILOG_FILES = $(addprefix $(PROJECT_ROOT)/rtl/, \
  rst_sync.sv fb_count.sv regs.sv seq.sv band_search.sv lock_det.sv drift.sv mash111.sv \
  ratio_fb.sv uvula_ctrl.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
# SystemVerilog through yosys's built-in read_slang.
export SYNTH_HDL_FRONTEND = slang

# One thread: in CI the flow runs beside the loop benches and must not take their cores.
export NUM_CORES = 1

# Timing at the slow and fast corners of the platform's Liberty (the 5% derate is in the SDC);
# synthesis maps with the typical Liberty (LIB_FILES).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold repair aims past zero, so that the routed block's hold slack at the fast corner keeps a
# margin over the placement-to-route change of the clock tree.
export HOLD_SLACK_MARGIN = 0.05

# The synthesised cells fill 40% of the core (121,521 um2, a 385 um square die); after timing repair
# and the clock tree, 45% (the flow's first whole run): room enough for the router to finish clean.
export CORE_UTILIZATION = 40

# The Liberty's fanout limit of 8 binds the clock tree too: leaf clusters of 8 sinks at most, and
# buffers every 100 um on the root's wires.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid and a global-routing layer adjustment of 0.3 (routing speed).
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fillers only: the platform's list adds decap cells, and the flow places its fill cells after
# detailed routing, where decap cells are not known clean (`signoff help closing`, ihp-sg13g2: decap
# cells are clean placed before detailed routing).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The routed block's worst setup and hold slack by corner and path group, for benches/flow.py.
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_slack.tcl
