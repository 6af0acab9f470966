FLOW_WORK := build/flow
FLOW_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
FLOW_SETTINGS := flow/flow.py flow/common.mk flow/post_cts.tcl flow/make_tracks.tcl flow/fastroute.tcl
FLOW_JOBS ?= 1

FLOW_PORTS_varlin_control := clk rst_n pd f1 f2 f3 \
  gated_sample gated_ladder_en gated_strobe_c1 gated_strobe_c5 gated_strobe_f \
  gated_seg0 gated_seg1 gated_seg2 gated_seg3 gated_seg4 gated_seg5 gated_seg6 gated_seg7 \
  gated_fsel0 gated_fsel1 gated_fsel2 gated_fsel3 gated_fsel4 gated_valid gated_load \
  clk_run awake sleep sample ladder_en strobe_c1 strobe_c5 strobe_f \
  seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 fsel0 fsel1 fsel2 fsel3 fsel4 \
  code0 code1 code2 code3 code4 code5 valid vdd vss
FLOW_PORTS_varlin_sequencer := clk_run awake c1 c5 f1 f2 f3 \
  sample ladder_en strobe_c1 strobe_c5 strobe_f \
  seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 fsel0 fsel1 fsel2 fsel3 fsel4 valid load vdd vss

.PHONY: flow flow-report

# ROUTED BLOCKS AS SPICE
flow: $(FLOW_WORK)/varlin_control.spice $(FLOW_WORK)/varlin_sequencer.spice $(FLOW_WORK)/joined/timing_fast.rpt

# The timing reports are the flow bench's input, so make must keep them.
.PRECIOUS: $(FLOW_WORK)/%/timing_fast.rpt

$(FLOW_WORK)/%/timing_fast.rpt: rtl/%.sv flow/%/config.mk flow/%/constraint.sdc $(FLOW_SETTINGS)
	$(PYTHON) flow/flow.py run $* --cores $(FLOW_JOBS)

# BLOCKS JOINED
$(FLOW_WORK)/joined/timing_fast.rpt: $(FLOW_WORK)/varlin_control/timing_fast.rpt \
  $(FLOW_WORK)/varlin_sequencer/timing_fast.rpt flow/varlin_logic.sdc flow/flow.py
	$(PYTHON) flow/flow.py join

$(FLOW_WORK)/%.spice: $(FLOW_WORK)/%/timing_fast.rpt scripts/gates_to_spice.py
	$(PYTHON) scripts/gates_to_spice.py $(FLOW_WORK)/$*/results/ihp-sg13g2/$*/base/6_final.v \
	  --def $(FLOW_WORK)/$*/results/ihp-sg13g2/$*/base/6_final.def \
	  --spef $(FLOW_WORK)/$*/results/ihp-sg13g2/$*/base/6_final.spef --cells $(FLOW_CELLS) \
	  --name $* --ports "$(FLOW_PORTS_$*)" -o $@

# FIGURES
flow-report: flow
	$(PYTHON) flow/flow.py report
