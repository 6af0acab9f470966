PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
TSENSE ?= 25

.PHONY: all build sim sample-hold test pytest signoff pending clean

all: build

include scripts/ladder.mk
include rtl/rtl.mk

# BUILD
build: ladders-check control

# ONE CONVERSION AT TYPICAL
sim: build
	$(SIGNOFF) sim signoff/varlin.toml conversion --corner tt --at tsense=$(TSENSE)

# SAMPLE-AND-HOLD AT TYPICAL
sample-hold:
	$(SIGNOFF) sim signoff/varlin.toml sample_hold --corner tt

# TESTS
pytest: build
	$(PYTHON) -m pytest -q tests

# The pending list is printed whatever the verdict, so a failing run still shows what is open.
signoff: build
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: build test-control pytest signoff

clean:
	rm -rf build
