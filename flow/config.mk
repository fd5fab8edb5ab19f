# lna_seq on the stock ORFS flow, ihp-sg13g2
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME     = lna_seq
export DESIGN_NICKNAME = lna_seq
export PLATFORM        = ihp-sg13g2

# Synthesis
# The kit's clock gate and mode flop are placed by hand in rtl/lna_seq_icg_sg13g2.sv
# and rtl/lna_seq_mode_sg13g2.sv, which stand in for rtl/lna_seq_icg.sv and
# rtl/lna_seq_mode.sv.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(ROOT_DIR)/rtl/lna_seq.sv $(ROOT_DIR)/rtl/lna_seq_icg_sg13g2.sv \
                       $(ROOT_DIR)/rtl/lna_seq_mode_sg13g2.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
export LNA_SEQ_SDC   = $(FLOW_DIR)/constraint.sdc

# Corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
# The stock power ring needs a core of 100 um or more; the logic is a dozen cells.
export DIE_AREA  = 0 0 136.32 136.08
export CORE_AREA = 17.76 17.64 118.56 118.44
export PLACE_DENSITY = 0.5
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Clock tree
# The stock arguments, with no dummy load: CTS would hang an unconnected buffer on
# one leaf to balance two leaves of three flops each.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 \
                  -sink_clustering_size 8 -dont_use_dummy_load
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Fill without decap
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
