# The stock OpenROAD flow on the start-up logic (ihp-sg13g2), run by flow/run.sh.
export DESIGN_NAME = goatrim_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/goatrim_ctrl.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
# the sequencer keeps its binary code, in which every state has an exit
export SYNTH_ARGS = -nofsm

# both corners repaired and reported (hook: flow/slack.tcl)
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/slack.tcl

# about 140 cells, 30 % of the core
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 binds the clock tree too; the gated clock's port gets no buffer, or
# the tree builder skips the net behind the clock gate (CTS-0105)
export BUFFER_PORTS_ARGS = -inputs
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The tree starts behind the clock gate: clk has the gate as its one sink and gets no buffer. Left
# to find its roots, the tree builder skips clk (one sink) and then crashes in the gated net below it.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets gclk \
  -distance_between_buffers $(CTS_BUF_DISTANCE) -sink_clustering_size $(CTS_CLUSTER_SIZE)

# pins six tracks apart: at two, detailed routing spent minutes on spacing at the pins
export PLACE_PINS_ARGS = -min_distance 6 -min_distance_in_tracks

# tracks on the cells' grid, and a layer adjustment of 0.3 (signoff's manual, closing, ihp-sg13g2)
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
