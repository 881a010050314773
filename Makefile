PYTHON ?= python3
CONFIG = signoff/pinzel.toml
SIM = build/signoff/pinzel.sim

.PHONY: sim sim-ramp sim-sine test tables deps review-copies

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

# planted faults and a halved bias current, each run on a patched copy of the tree; these
# cases pass when the row prints no figure or misses its limit
COPIES = build/review/copies

define copy_run
	rm -rf $(COPIES)/$(1) && mkdir -p $(COPIES)/$(1)
	git ls-files | tar -cf - -T - | tar -xf - -C $(COPIES)/$(1)
	cd $(COPIES)/$(1) && patch -p1 --quiet < $(2)
	-cd $(COPIES)/$(1) && signoff sim $(CONFIG) $(3) --corner $(4)
endef

review-copies:
	$(call copy_run,s3_gate_from_ph2,tests/faults/s3_gate_from_ph2.patch,decision,typical)
	$(call copy_run,bias_startup_open,tests/faults/bias_startup_open.patch,startup,typical)
	$(call copy_run,bias_startup_open,tests/faults/bias_startup_open.patch,startup,slow_cold)
	$(call copy_run,bias_resistor_doubled,tests/cases/bias_resistor_doubled.patch,loop,typical)
	$(call copy_run,bias_resistor_doubled,tests/cases/bias_resistor_doubled.patch,startup,typical)
