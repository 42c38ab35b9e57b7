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

# Clock tree, behind the two clock gates only (-clk_nets): clk itself drives the counter's 6 flops
# and the 2 gates, 8 pins, which Liberty's fanout limit of 8 allows. Clusters of 8, a buffer every
# 100 um, small buffers. With the flow's own tree (buf_8 and buf_16 on every clock net, and delay
# buffers on clk to match the gates' latency) the tree drew 0.108 of the sequencer's 0.239 mW at
# 80 MHz, with buf_2/buf_4 and that tree on clk 0.057 of 0.163 mW, and as here 0.022 of 0.130
# (flow/power.tcl, typical Liberty, fast mode; the routed netlist of each run).
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
                  -distance_between_buffers 100 -buf_list {sg13g2_buf_2 sg13g2_buf_4} \
                  -clk_nets {gclk_a gclk_b}

export USE_FILL = 1

# Tracks on the cells' grid, and room left for the detailed router
export MAKE_TRACKS   = $(FLOW_ROOT)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_ROOT)/fastroute.tcl
