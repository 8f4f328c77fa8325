VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
WAKE_RUN := build/signoff/goldcrest.sim.wake/spec/wake
GDS := build/gds/gs_buf.gds
OSDI := build/models/goldcrest_sense.osdi

.PHONY: all run test pytest signoff reported pending gds model sweep plots gmid crossings clean

all: $(GDS) $(OSDI)

# PYTHON PACKAGES
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# BUFFER LAYOUT

gds: $(GDS)

$(GDS): layout/gs_buf.py spice/gs_buf.spice $(VENV)/ready
	$(PYTHON) layout/gs_buf.py

doc/plots/gs_buf_layout.png: $(GDS) layout/plot_layout.py
	$(PYTHON) layout/plot_layout.py

# CHANNEL MODEL

model: $(OSDI)

$(OSDI): models/goldcrest_sense.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# TYPICAL WAKE-UP
run: $(VENV)/ready $(GDS)
	signoff sim signoff/goldcrest.toml wake --corner tt --at high_range=0 --at rsensor=30k
	$(PYTHON) tools/plot_wake.py $(WAKE_RUN) build/wake_tt.png

# CI
test: pytest signoff reported pending

pytest: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

signoff: $(GDS) $(OSDI) $(VENV)/ready
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# A stretch row gates nothing in signoff, even when its runs fail, and the reported
# figures of the datasheet are stretch rows.
reported: $(VENV)/ready
	$(PYTHON) -m tools.reported $(patsubst signoff/%.toml,build/signoff/%/report.json,$(CONFIGS))

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

gmid: $(VENV)/ready
	$(PYTHON) tools/gmid.py --out doc/gmid

# MODEL SWEEP
# The model is fitted at tt and 1.8 V at five temperatures, then run over both sensor ranges.
SWEEP := build/sweep
SWEEP_TEMPS := -40,-10,27,55,85

sweep: $(VENV)/ready $(GDS) $(OSDI)
	signoff sim signoff/goldcrest.toml model --corner tt --at temp=$(SWEEP_TEMPS) --at high_range=0,1 --out $(SWEEP)/fit
	$(PYTHON) -m tools.model_sweep $(SWEEP)/fit/spec/model $(SWEEP) --commit $$(git describe --always --dirty)

# DATASHEET PLOTS
# signoff sim judges every row of a bench against the --at conditions given, so the
# 100 uA wake-up reads as a miss of wake_10u and its exit status is ignored. The plot
# script fails on any run that left no data.
PLOTS := build/plots

plots: $(VENV)/ready $(GDS)
	signoff sim signoff/goldcrest.toml wake --corner tt,fs_hot --at high_range=0 --at rsensor=60k -j 3 --out $(PLOTS)/wake_10u
	-signoff sim signoff/goldcrest.toml wake --corner tt,fs_hot --at high_range=1 --at rsensor=6k -j 3 --out $(PLOTS)/wake_100u
	signoff sim signoff/goldcrest.toml buferr_sweep --samples 0 --corner tt,ss_cold,ff_hot,fs_hot,sf_cold -j 3 --out $(PLOTS)/buferr_sweep
	signoff sim signoff/goldcrest.toml pm --corner tt --at cload=5p,20p,50p --at vin=0.3 -j 3 --out $(PLOTS)/pm
	signoff sim signoff/goldcrest.toml exc_sweep --corner tt,ss_cold,fs_hot,sf_cold --at high_range=0,1 -j 3 --out $(PLOTS)/exc_sweep
	signoff sim signoff/goldcrest.toml noise --corner tt --at high_range=0 --at rsensor=60k --out $(PLOTS)/noise
	$(PYTHON) tools/plot_datasheet.py $(PLOTS) doc/plots --commit $$(git describe --always --dirty)

# CORNER CROSSINGS
CROSSINGS := ff_hot_low,ss_cold_fastrc,ff_hot_slowrc,fs_hot_high

crossings: $(GDS)
	signoff sim sweeps/crossings.toml bias buf_op slew slew_load pm wake wake_load pd function exc_wake comp_wake --corner $(CROSSINGS) --samples 0 --out build/crossings/nominal
	signoff sim sweeps/crossings.toml exc buferr comp --corner $(CROSSINGS) --samples 30 --out build/crossings/mismatch
	signoff sim sweeps/crossings.toml slew_load --corner fs_hot_high --at cload=5p --samples 30 --out build/crossings/overshoot

clean:
	rm -rf build
