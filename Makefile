PYTHON ?= python3
CONFIG = signoff/pinzel.toml
SIM = build/signoff/pinzel.sim

.PHONY: sim sim-ramp sim-sine test tables deps review-dead-bias

deps:
	$(PYTHON) -m pip install --quiet numpy scipy pytest matplotlib

# the two converter runs are independent, so they run side by side
sim: deps layout
	$(MAKE) -j2 sim-ramp sim-sine
	$(PYTHON) -m pinzel.plot $(SIM).ramp/spec/ramp/typical $(SIM).sine/spec/sine/typical build/pinzel_codes.png

sim-ramp:
	signoff sim $(CONFIG) ramp --corner typical

sim-sine:
	signoff sim $(CONFIG) sine --corner typical

# every configuration in signoff/ is signed off, all of them side by side so that the slice's short runs
# fill cores beside the converter's long ones; each log is printed when its run ends, and any failure fails
# the target
SIGNOFF_LOGS = build/signoff-logs

test: deps layout
	$(PYTHON) -m pytest -q tests
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	rm -rf $(SIGNOFF_LOGS) && mkdir -p $(SIGNOFF_LOGS)
	status=0; pids=""; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > $(SIGNOFF_LOGS)/$$name.log 2>&1; echo $$? > $(SIGNOFF_LOGS)/$$name.status ) & \
	  pids="$$pids $$!"; \
	done; \
	wait $$pids; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat $(SIGNOFF_LOGS)/$$name.log; \
	  test "$$(cat $(SIGNOFF_LOGS)/$$name.status 2>/dev/null)" = 0 || { echo "$$config: signoff run failed"; status=1; }; \
	done; exit $$status

# review runs, outside ci
# review/review.toml adds the crossing corners and the review benches to the project's
# configuration, and every run leaves its log in build/review
REVIEW = review/review.toml
REVIEW_LOGS = build/review
WIDE_SLICE = $(REVIEW_LOGS)/pz_slice_wide.spice
CROSSING_CORNERS = fast_hot_low slow_passives_fast fast_passives_slow
CROSSING_BENCHES = decision loop overrange

.PHONY: crossings review review-sin-width review-switches review-preamp

$(WIDE_SLICE): cells/pz_slice.spice
	mkdir -p $(@D)
	sed -e 's/^\.subckt pz_slice /.subckt pz_slice_wide /' -e 's/^\.ends pz_slice$$/.ends pz_slice_wide/' \
	    -e '/^xsin[pn] /{p;s/^xsin\([pn]\) /xsin\1_twin /}' $< > $@.tmp
	test "$$(grep -c '^xsin[pn]_twin ' $@.tmp)" = 2 && grep -q '^\.ends pz_slice_wide$$' $@.tmp
	mv $@.tmp $@

# a bench at each of CORNERS in turn, since two runs of one bench would share a run folder
review-run-%: $(WIDE_SLICE)
	@test -n "$(CORNERS)" || { echo "review-run-$*: no CORNERS given"; exit 2; }
	@failed=0; for corner in $(CORNERS); do \
	  echo "$* at $$corner"; \
	  signoff sim $(REVIEW) $* --corner $$corner > $(REVIEW_LOGS)/$*.$$corner.log 2>&1 || failed=1; \
	  cat $(REVIEW_LOGS)/$*.$$corner.log; \
	done; exit $$failed

crossings: $(WIDE_SLICE)
	$(MAKE) -j2 -k CORNERS="$(CROSSING_CORNERS)" $(addprefix review-run-,$(CROSSING_BENCHES))

review: review-sin-width review-switches review-preamp

review-sin-width: $(WIDE_SLICE)
	$(MAKE) CORNERS="slow_cold typical" review-run-sin_width

review-switches: $(WIDE_SLICE)
	$(MAKE) CORNERS="typical slow_cold slow_hot" review-run-switches

review-preamp: $(WIDE_SLICE)
	$(MAKE) CORNERS="typical slow_cold slow_hot slow_passives_fast" review-run-preamp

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

# datasheet plots from the folders of the last `signoff run signoff/pinzel.toml`
.PHONY: datasheet-plots

datasheet-plots:
	$(PYTHON) -m pinzel.datasheet_plots build/signoff/pinzel/spec build/datasheet
