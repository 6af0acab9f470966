export DESIGN_NAME = varlin_sequencer
export DESIGN_NICKNAME = varlin_sequencer
export FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(FLOW_DESIGN_DIR)/../../rtl/varlin_sequencer.sv

include $(FLOW_DESIGN_DIR)/../common.mk

# CLOCK TREE
# The tree drives 25 flops, 14 of them behind the select clock gate, so the small
# buffer suffices, and the gate's latency is not balanced with delay buffers, which
# would switch every cycle. The joined timing checks the paths that this skews.
export CTS_BUF_LIST = sg13g2_buf_1
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 \
  -sink_clustering_size 8 -buf_list sg13g2_buf_1 -delay_buffer_derate 0
