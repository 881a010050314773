PYTHON ?= python3
REVIEW_RUNNER = $(PYTHON) review/runner.py

.PHONY: review review-switches review-preamp review-sin-width

review: review-switches review-preamp review-sin-width

review-switches:
	$(REVIEW_RUNNER) switches

review-preamp:
	$(REVIEW_RUNNER) preamp

review-sin-width:
	$(REVIEW_RUNNER) sin-width
