PYTHON ?= python3
CONFIG = signoff/pinzel.toml
SIM = build/signoff/pinzel.sim

.PHONY: sim sim-ramp sim-sine test tables deps review-dead-bias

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

include review/review.mk

tables:
	$(PYTHON) sizing/gmid.py

# the bias with its resistor twice as long, on a patched copy of the tree; both bias rows must
# print no figure, since the reference current is then about half of its design value
DEAD_BIAS = build/review/bias_resistor_doubled

review-dead-bias:
	rm -rf $(DEAD_BIAS) && mkdir -p $(DEAD_BIAS)
	git ls-files | tar -cf - -T - | tar -xf - -C $(DEAD_BIAS)
	cd $(DEAD_BIAS) && patch -p1 --quiet < tests/cases/bias_resistor_doubled.patch
	-cd $(DEAD_BIAS) && signoff sim $(CONFIG) loop --corner typical
	-cd $(DEAD_BIAS) && signoff sim $(CONFIG) startup --corner typical

# pz_slice layout: gdstk from PyPI beside the klayout module of $(PYTHON_EXE), which makes the kit's PCells
PYTHON_EXE ?= python3
LAYOUT_VENV = build/venv

.PHONY: layout

$(LAYOUT_VENV)/bin/python:
	$(PYTHON_EXE) -m venv --system-site-packages $(LAYOUT_VENV)
	$(LAYOUT_VENV)/bin/pip install --quiet gdstk

layout: $(LAYOUT_VENV)/bin/python
	$(LAYOUT_VENV)/bin/python layout/pz_slice.py build/layout/pz_slice.gds
