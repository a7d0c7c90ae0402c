# AbidingRail
RANGE ?= active
CONFIG := signoff/abidingrail.toml
BUILD := build
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python

# The benches' post scripts call python3, which must be the venv's.
export PATH := $(abspath $(VENV))/bin:$(PATH)
export OPENBLAS_NUM_THREADS := 1

ifeq ($(RANGE),active)
SIM_BENCHES := regulation psrr load_step
else ifeq ($(RANGE),sleep)
SIM_BENCHES := regulation psrr_sleep load_step_sleep
else
$(error RANGE must be active or sleep)
endif

.PHONY: all setup tables sizes sim corners test signoff runs layout model datasheet clean

all: sizes test

setup: $(VENV)/.done

$(VENV)/.done:
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check numpy pytest matplotlib
	touch $@

# sg13_lv tables and the sizes taken from them
tables: setup
	$(PYTHON) -m abidingrail.tables --out $(BUILD)/tables

sizes: tables
	$(PYTHON) -m abidingrail.size --tables $(BUILD)/tables --out spice/sizes.spice

# one range at the typical corner, on transistors
sim: setup
	@mkdir -p $(BUILD)
	@for bench in $(SIM_BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt --samples 0 | tee $(BUILD)/sim_$$bench.log || exit 1; \
	done
	$(PYTHON) -m abidingrail.plots --range $(RANGE) --from $(BUILD)/signoff --out $(BUILD)/plots

# every bench at every corner, with the fixed-seed mismatch runs
corners: setup
	signoff run $(CONFIG)

signoff: corners

test: setup
	$(PYTHON) -m pytest -q tests

# recorded runs with no locked row
runs:
	signoff sim $(CONFIG) ff_gain --corner tt --samples 0
	signoff sim $(CONFIG) divider_ac --corner tt --samples 0
	signoff sim $(CONFIG) psrr_no_ff --corner tt --samples 0

layout model datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2; exit 1

clean:
	rm -rf $(BUILD)
