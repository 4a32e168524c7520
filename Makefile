# flurx: benches, trim, tests and the CI check

CORNER ?= typical
TEMP ?=
SEED ?= 3
SAMPLES ?= 20
JOBS ?= 2
CONFIGS := $(wildcard signoff/*.toml)
# flurx.toml simulates the drawn blocks from build/gds, so every target that runs it depends on gds
CONFIG := signoff/flurx.toml
BENCHES := powerup op ac noise thd
PYTHON ?= python3
CORNERS := typical slow fast

# KLayout's Python: the machine's EDA Python has klayout.db, and .ci/run installs it into python3
PDK_ROOT ?= /opt/pdk
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
KLAYOUT_PYTHON = $(firstword $(foreach python,$(PYTHON_EXE) /opt/eda/bin/python3 $(PYTHON),\
	$(shell $(python) -c "import klayout.db" >/dev/null 2>&1 && echo $(python))))

.PHONY: bench trim thd-trim pd-cycle model test stimulus gds ring-tie layout kit-pwell plot plots check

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

# the power-down cycle's offset shift on SAMPLES mismatch samples, with the three blocks extracted
pd-cycle: gds
	signoff sim $(CONFIG) pd_cycle --corner $(CORNER) --samples $(SAMPLES) -j $(JOBS) --out build/pd_cycle/$(CORNER)_$(SAMPLES)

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

# the drawn blocks, each from the sizes in its netlist in cells/
gds:
	@test -n "$(KLAYOUT_PYTHON)" || { echo "no Python with the klayout module"; exit 1; }
	$(KLAYOUT_PYTHON) layout/stage1.py
	$(KLAYOUT_PYTHON) layout/stage2.py
	$(KLAYOUT_PYTHON) layout/trim_dac.py

# LVS cannot see stage2's well ring, so its tie to vdd is checked on the drawing
ring-tie: gds
	$(KLAYOUT_PYTHON) layout/ring_tie.py build/gds/stage2.gds stage2

# DRC, LVS, extraction and the own row of each drawn block, then the whole amplifier's ac
layout: ring-tie
	@for block in core stage2 trim_dac; do \
		signoff run signoff/$$block.toml || exit 1; \
	done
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

# doc/layout_BLOCK.png, redrawn by hand after a layout change
plot: gds
	$(KLAYOUT_PYTHON) layout/plot.py stage1 doc/layout_stage1.png
	$(KLAYOUT_PYTHON) layout/plot.py stage2 doc/layout_stage2.png
	$(KLAYOUT_PYTHON) layout/plot.py trim_dac doc/layout_trim_dac.png

# doc/plots, drawn from fresh runs on the extracted blocks and not run by CI
plots: plot
	signoff extract signoff/core.toml stage1
	signoff extract signoff/stage2.toml stage2
	signoff extract signoff/trim_dac.toml trim_dac
	$(PYTHON) -m flurx.datasheet_plots
	$(PYTHON) -m flurx.large_signal

check: stimulus test ring-tie
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		signoff run $$config || exit 1; \
	done
	@echo "Pending, from signoff/pending:"
	@cat signoff/pending
