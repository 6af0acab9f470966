PYTHON ?= python3

.PHONY: ladders ladders-check test-ladder

ladders:
	$(PYTHON) scripts/ladder.py

ladders-check:
	$(PYTHON) scripts/ladder.py --check --quiet

test-ladder:
	$(PYTHON) -m pytest -q tests/test_ladder.py
