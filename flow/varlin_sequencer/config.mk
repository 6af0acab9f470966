export DESIGN_NAME = varlin_sequencer
export DESIGN_NICKNAME = varlin_sequencer
export FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(FLOW_DESIGN_DIR)/../../rtl/varlin_sequencer.sv

include $(FLOW_DESIGN_DIR)/../common.mk
