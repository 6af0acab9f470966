PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CONTROL_DIR := build/control
CONTROL_RTL := rtl/varlin_sequencer.sv rtl/varlin_control.sv rtl/varlin_logic.sv
CONTROL_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CONTROL_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CONTROL_PORTS := clk rst_n pd c1 c5 f1 f2 f3 sample ladder_en strobe_c1 strobe_c5 strobe_f \
  seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 fsel0 fsel1 fsel2 fsel3 \
  code0 code1 code2 code3 code4 code5 valid sleep vdd vss

.PHONY: control test-control

control: $(CONTROL_DIR)/varlin_control_cosim.so $(CONTROL_DIR)/varlin_control_gates.spice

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

# GATE NETLIST
# The sequencer keeps its own module, so that its cells can be put on the footer's
# virtual ground. The enable registers become plain flops behind sg13g2_lgcp_1 gates
# before mapping.
$(CONTROL_DIR)/varlin_control_gates.v: $(CONTROL_RTL)
	mkdir -p $(CONTROL_DIR)
	yosys -q -l $(CONTROL_DIR)/yosys.log -p "read_slang --keep-hierarchy $(CONTROL_RTL); \
	  synth -top varlin_logic; \
	  clockgate -pos sg13g2_lgcp_1 GATE:CLK:GCLK -min_net_size 2; \
	  dfflibmap -liberty $(CONTROL_LIBERTY); \
	  abc -liberty $(CONTROL_LIBERTY); \
	  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	  opt_clean -purge; \
	  stat -liberty $(CONTROL_LIBERTY); \
	  write_verilog -noattr -noexpr -nohex -nodec $@"

$(CONTROL_DIR)/varlin_control_gates.spice: $(CONTROL_DIR)/varlin_control_gates.v scripts/gates_to_spice.py
	$(PYTHON) scripts/gates_to_spice.py $< --cells $(CONTROL_CELLS) \
	  --name varlin_control_gates --ports "$(CONTROL_PORTS)" \
	  -o $@

# SELF-CHECK
test-control: control
	iverilog -g2012 -o $(CONTROL_DIR)/control_check.vvp $(CONTROL_RTL) tests/control_check.sv
	cd $(CONTROL_DIR) && vvp -n control_check.vvp | tee control_check.log
	grep -q '^control_check failures = 0$$' $(CONTROL_DIR)/control_check.log
	$(PYTHON) -m pytest -q tests/test_gates_to_spice.py
