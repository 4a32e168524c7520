# flurx: benches, trim, tests and the CI check

CORNER ?= typical
TEMP ?=
SEED ?= 3
CONFIGS := $(wildcard signoff/*.toml)
# flurx.toml simulates stage1 from build/gds/stage1.gds, so every target that runs it depends on gds
CONFIG := signoff/flurx.toml
BENCHES := powerup op ac noise thd
PYTHON ?= python3
CORNERS := typical slow fast

# KLayout's Python: the machine's EDA Python has klayout.db, and .ci/run installs it into python3
PDK_ROOT ?= /opt/pdk
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
KLAYOUT_PYTHON = $(firstword $(foreach python,$(PYTHON_EXE) /opt/eda/bin/python3 $(PYTHON),\
	$(shell $(python) -c "import klayout.db" >/dev/null 2>&1 && echo $(python))))

.PHONY: bench trim thd-trim model test stimulus gds layout kit-pwell plot plots check

# every bench runs, and the target fails afterwards if any of them missed or failed
bench: gds
	@failed=""; \
	for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) $(if $(TEMP),--at temp=$(TEMP)) || failed="$$failed $$bench"; \
	done; \
	if [ -n "$$failed" ]; then echo "missed or failed:$$failed"; exit 1; fi

# with --corner these run outside signoff on stage1's schematic, so they need no drawing
trim:
	$(PYTHON) -m flurx.trim_bench --corner $(CORNER) --seed $(SEED)

thd-trim:
	$(PYTHON) -m flurx.thd_trim_bench --corner $(CORNER) --seed $(SEED)

# fit the Verilog-A model at one corner and compare it with the extracted amplifier
model: gds
	signoff sim $(CONFIG) model --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

# the committed PAM4 stimulus must equal what its generator writes now
stimulus:
	@mkdir -p build
	$(PYTHON) -m flurx.pam4 > build/pam4_stimulus.spice
	cmp build/pam4_stimulus.spice benches/pam4_stimulus.spice

# the stage1 core, drawn from the sizes in cells/stage1.spice
gds:
	@test -n "$(KLAYOUT_PYTHON)" || { echo "no Python with the klayout module"; exit 1; }
	$(KLAYOUT_PYTHON) layout/stage1.py

# DRC, LVS, extraction and the core's own row, then the whole amplifier's ac on the extracted core
layout: gds
	signoff run signoff/core.toml
	@failed=""; \
	for corner in $(CORNERS); do \
		signoff sim $(CONFIG) ac --corner $$corner || failed="$$failed $$corner"; \
	done; \
	if [ -n "$$failed" ]; then echo "ac missed or failed at:$$failed"; exit 1; fi

# the kit's isolated p-well, which stage2's pair uses: a small cell through DRC, LVS and its shift row
kit-pwell:
	@test -n "$(KLAYOUT_PYTHON)" || { echo "no Python with the klayout module"; exit 1; }
	$(KLAYOUT_PYTHON) layout/kit/isolated_pwell.py
	signoff run layout/kit/isolated_pwell.toml

# doc/layout.png, redrawn by hand after a layout change
plot: gds
	$(KLAYOUT_PYTHON) layout/plot.py doc/layout.png

# doc/plots, drawn from fresh runs on the extracted core and not run by CI
plots: plot
	signoff extract signoff/core.toml stage1
	$(PYTHON) -m flurx.datasheet_plots

check: stimulus test gds
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		signoff run $$config || exit 1; \
	done
	@echo "Pending, from signoff/pending:"
	@cat signoff/pending
