PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
WAKE_RUN := build/signoff/goldcrest.sim.wake/spec/wake

.PHONY: run test pytest signoff pending gmid clean

# TYPICAL WAKE-UP
run:
	signoff sim signoff/goldcrest.toml wake --corner tt --at high_range=0 --at rsensor=30k
	$(PYTHON) tools/plot_wake.py $(WAKE_RUN) build/wake_tt.png

# CI
test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

gmid:
	$(PYTHON) tools/gmid.py --out doc/gmid

clean:
	rm -rf build
