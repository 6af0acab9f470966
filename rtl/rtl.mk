PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CONTROL_DIR := build/control
CONTROL_RTL := rtl/varlin_sequencer.sv rtl/varlin_control.sv rtl/varlin_logic.sv

.PHONY: control

control: $(CONTROL_DIR)/varlin_control_cosim.so

# CO-SIMULATION LIBRARY
# vlnggen names its output after the first argument that ends in .v, and SystemVerilog
# sources have none, so it writes .so and the rule renames it.
$(CONTROL_DIR)/varlin_control_cosim.so: $(CONTROL_RTL) rtl/varlin_control_cosim.sv
	rm -rf $(CONTROL_DIR)/vlnggen && mkdir -p $(CONTROL_DIR)/vlnggen
	cd $(CONTROL_DIR)/vlnggen && ngspice vlnggen -- --top-module varlin_control_cosim \
	  $(abspath $(CONTROL_RTL)) $(abspath rtl/varlin_control_cosim.sv) > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	test -f $(CONTROL_DIR)/vlnggen/.so || { cat $(CONTROL_DIR)/vlnggen/vlnggen.log; exit 1; }
	mv $(CONTROL_DIR)/vlnggen/.so $@
