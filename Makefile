VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
WAKE_RUN := build/signoff/goldcrest.sim.wake/spec/wake

.PHONY: run test pytest signoff pending gds gmid crossings clean

# PYTHON PACKAGES
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# BUFFER LAYOUT
GDS := build/gds/gs_buf.gds

gds: $(GDS)

$(GDS): layout/gs_buf.py spice/gs_buf.spice $(VENV)/ready
	$(PYTHON) layout/gs_buf.py

doc/plots/gs_buf_layout.png: $(GDS) layout/plot_layout.py
	$(PYTHON) layout/plot_layout.py

# TYPICAL WAKE-UP
run: $(VENV)/ready $(GDS)
	signoff sim signoff/goldcrest.toml wake --corner tt --at high_range=0 --at rsensor=30k
	$(PYTHON) tools/plot_wake.py $(WAKE_RUN) build/wake_tt.png

# CI
test: pytest signoff pending

pytest: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

signoff: $(GDS)
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

gmid: $(VENV)/ready
	$(PYTHON) tools/gmid.py --out doc/gmid

# CORNER CROSSINGS
CROSSINGS := ff_hot_low,ss_cold_fastrc,ff_hot_slowrc

crossings: $(GDS)
	signoff sim sweeps/crossings.toml bias buf_op slew pm wake pd function --corner $(CROSSINGS) --samples 0 --out build/crossings/nominal
	signoff sim sweeps/crossings.toml exc buferr comp --corner $(CROSSINGS) --samples 30 --out build/crossings/mismatch

clean:
	rm -rf build
