# flurx: benches, trim, tests and the CI check

CORNER ?= typical
TEMP ?=
SEED ?= 3
CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/flurx.toml
BENCHES := powerup op ac noise thd
PYTHON ?= python3

.PHONY: bench trim thd-trim test stimulus check

# every bench runs, and the target fails afterwards if any of them missed or failed
bench:
	@failed=""; \
	for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) $(if $(TEMP),--at temp=$(TEMP)) || failed="$$failed $$bench"; \
	done; \
	if [ -n "$$failed" ]; then echo "missed or failed:$$failed"; exit 1; fi

trim:
	$(PYTHON) -m flurx.trim_bench --corner $(CORNER) --seed $(SEED)

thd-trim:
	$(PYTHON) -m flurx.thd_trim_bench --corner $(CORNER) --seed $(SEED)

test:
	$(PYTHON) -m pytest -q tests

# the committed PAM4 stimulus must equal what its generator writes now
stimulus:
	@mkdir -p build
	$(PYTHON) -m flurx.pam4 > build/pam4_stimulus.spice
	cmp build/pam4_stimulus.spice benches/pam4_stimulus.spice

check: stimulus test
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		signoff run $$config || exit 1; \
	done
	@echo "Pending, from signoff/pending:"
	@cat signoff/pending
