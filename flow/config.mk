# ORFS configuration of the sequencer (rtl/sequencer.sv), platform ihp-sg13g2.
# Run it out of tree with flow/run.sh; FLOW_ROOT is the project's flow/ folder.
export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(FLOW_ROOT)/../rtl/sequencer.sv
export SDC_FILE      = $(FLOW_ROOT)/sequencer.sdc
# SystemVerilog (casts, automatic functions): the slang front end
export SYNTH_HDL_FRONTEND = slang

# repair at both kit corners, not only the typical one
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# 74 flops and their decode: a small core; 194 pins set the edge, not the cells
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60

# Clock tree. Liberty's fanout limit of 8 holds on the tree too (clusters of 8, a buffer every
# 100 um). Small buffers: with the flow's own choice (sg13g2_buf_8 and buf_16) the tree drew
# 0.108 of the sequencer's 0.239 mW at 80 MHz (flow/power.tcl), for 75 flops of which 63 see one
# edge in ten. No delay buffers to match the two gates' latency to the registers' (four buf_8 on
# clk did): the gates then lead, which helps hold, and setup has half a tick at least.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
                  -distance_between_buffers 100 -buf_list {sg13g2_buf_2 sg13g2_buf_4} \
                  -clk_nets {gclk_a gclk_b}

export USE_FILL = 1

# Tracks on the cells' grid, and room left for the detailed router
export MAKE_TRACKS   = $(FLOW_ROOT)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_ROOT)/fastroute.tcl
