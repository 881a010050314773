PYTHON ?= python3
CONFIG = signoff/pinzel.toml
SIM = build/signoff/pinzel.sim

.PHONY: sim sim-ramp sim-sine test tables deps

deps:
	$(PYTHON) -m pip install --quiet numpy scipy pytest matplotlib

# the two converter runs are independent, so they run side by side
sim: deps
	$(MAKE) -j2 sim-ramp sim-sine
	$(PYTHON) -m pinzel.plot $(SIM).ramp/spec/ramp/typical $(SIM).sine/spec/sine/typical build/pinzel_codes.png

sim-ramp:
	signoff sim $(CONFIG) ramp --corner typical

sim-sine:
	signoff sim $(CONFIG) sine --corner typical

test: deps
	$(PYTHON) -m pytest -q tests
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)

tables:
	$(PYTHON) sizing/gmid.py
