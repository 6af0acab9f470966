export DESIGN_NAME = varlin_control
export DESIGN_NICKNAME = varlin_control
export FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(FLOW_DESIGN_DIR)/../../rtl/varlin_control.sv

# The platform's power grid needs a core about 60 um wide for its TopMetal1 straps,
# more than this block's cells fill at the sequencer's utilization.
export CORE_UTILIZATION = 20

include $(FLOW_DESIGN_DIR)/../common.mk

# The tree drives eight flops and sits in the always-on domain, where a buf_4 leaks
# several times a buf_1 in power-down.
export CTS_BUF_LIST = sg13g2_buf_1
