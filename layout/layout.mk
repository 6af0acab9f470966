PDK_ROOT ?= /opt/pdk
KLAYOUT ?= klayout
PYTHON ?= python3
LAYOUT_DIR := build/layout
LAYOUT_GDS := $(LAYOUT_DIR)/varlin_comparator_bank.gds
KIT_KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout-rules plots

layout: $(LAYOUT_GDS)

# COMPARATOR BANK
$(LAYOUT_GDS): layout/varlin_comparator_bank.py
	mkdir -p $(LAYOUT_DIR)
	$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/varlin_comparator_bank.py -rd output=$@

# OWN RULES
# A stale report would pass, so it is removed first. The count fails on a missing or unreadable
# report as well as on any marker.
LAYOUT_RULES_REPORT := $(LAYOUT_DIR)/varlin_rules.lyrdb

layout-rules: $(LAYOUT_GDS)
	rm -f $(LAYOUT_RULES_REPORT)
	$(KIT_KLAYOUT) $(KLAYOUT) -b -r layout/rules/varlin_rules.drc -rd input=$< -rd top_cell=varlin_comparator_bank -rd report=$(LAYOUT_RULES_REPORT)
	$(PYTHON) layout/rules/count_markers.py $(LAYOUT_RULES_REPORT)

# PLOTS
plots: doc/plots/varlin_comparator_bank.png

doc/plots/varlin_comparator_bank.png: $(LAYOUT_GDS) layout/plot_layout.py
	mkdir -p doc/plots
	$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/plot_layout.py -rd gds=$< -rd png=$@ -rd width=1600 -rd height=560
