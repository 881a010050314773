PYTHON ?= python3
CONFIG = signoff/pinzel.toml

.PHONY: sim test tables deps

deps:
	$(PYTHON) -m pip install --quiet numpy scipy pytest matplotlib

sim: deps
	signoff sim $(CONFIG) ramp --corner typical
	signoff sim $(CONFIG) sine --corner typical

test: deps
	$(PYTHON) -m pytest -q tests
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)

tables:
	$(PYTHON) sizing/gmid.py
