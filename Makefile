PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
TSENSE ?= 25

.PHONY: all build sim sample-hold crossings test pytest signoff pending clean plot-wake

all: build

include scripts/ladder.mk
include rtl/rtl.mk
include flow/flow.mk
include layout/layout.mk
include model/model.mk

# BUILD
build: ladders-check control flow layout model

# ONE CONVERSION AT TYPICAL
sim: build
	$(SIGNOFF) sim signoff/varlin.toml conversion --corner tt --at tsense=$(TSENSE)

# SAMPLE-AND-HOLD AT TYPICAL
sample-hold:
	$(SIGNOFF) sim signoff/varlin.toml sample_hold --corner tt

# CROSSINGS
# The shortest bench of each block, the conversion at 0, 40 and 80 C, the step at each of its
# points (the inner breaks and the fine edges) and the latency, once at each crossing of the
# specification's ranges beyond the three corners that CI runs. Not in CI.
CROSSINGS := fast_hot_low,slow_hot_high,fast_passives_slow,slow_passives_fast
CROSSING_JOBS ?= 4

crossings: build
	for bench in loading sample_hold decision latency; do \
	  $(SIGNOFF) sim scripts/crossings.toml $$bench --corner $(CROSSINGS) -j $(CROSSING_JOBS) --out build/crossings/$$bench || exit 1; \
	done
	$(SIGNOFF) sim scripts/crossings.toml offset --corner $(CROSSINGS) --samples 0 --at vcm=0.07,0.4 -j $(CROSSING_JOBS) --out build/crossings/offset
	$(SIGNOFF) sim scripts/crossings.toml conversion --corner $(CROSSINGS) --at tsense=0,40,80 -j $(CROSSING_JOBS) --out build/crossings/conversion
	$(SIGNOFF) sim scripts/crossings.toml step --corner $(CROSSINGS) -j $(CROSSING_JOBS) --out build/crossings/step
	$(SIGNOFF) sim scripts/crossings.toml sleep_step --corner $(CROSSINGS) -j $(CROSSING_JOBS) --out build/crossings/sleep_step

# PLOTS
# The datasheet's curves are drawn from the runs that make test leaves in build/signoff,
# so make test comes first. CI draws none.
WAKE_RUN ?= build/signoff/varlin/spec/wake/tt

plots: plots-model plot-wake

plot-wake:
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) scripts/plot_wake.py $(WAKE_RUN)/wake_waveforms.txt --corner "tt, 1.2 V, 27 C" \
	  -o doc/plots/varlin_wake.png

# TESTS
pytest: build
	$(PYTHON) -m pytest -q tests

# The pending list is printed whatever the verdict, so a failing run still shows what is open.
# Six simulations run at a time, or one a core on a smaller machine. With eight, the offset
# bench's 186 runs summed to 63 minutes beside the gate-level runs, against 46 minutes before
# those existed, so runs slowed each other.
SIGNOFF_JOBS ?= $(shell cores=$$(nproc); echo $$(( cores < 6 ? cores : 6 )))

signoff: build
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run -j $(SIGNOFF_JOBS) $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: build layout-rules pytest signoff

clean:
	rm -rf build
