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

# drawn blocks, and the bench that simulates each one's extracted netlist in the whole regulator
LAYOUT_BLOCKS := pass_device ff_amp level_shift
LAYOUT_BENCH_pass_device := psrr
LAYOUT_BENCH_ff_amp := ff_loop
LAYOUT_BENCH_level_shift := level_loop

# The behavioural model, which every simulation of $(CONFIG) loads through [spice] osdi
OSDI := $(BUILD)/model/abidingrail.osdi

# The kit's PCells, DRC and LVS run in the Python that has the klayout module. This is its one
# default: make exports it to the tests, and tests/conftest.py asks make for it when run alone.
PYTHON_EXE ?= /opt/eda/bin/python
export PYTHON_EXE
PDK_ROOT ?= /opt/pdk
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech
LAYOUT_DIR := $(BUILD)/layout
export PYTHONDONTWRITEBYTECODE := 1

.PHONY: all setup tables sizes osdi sim corners test signoff runs layout layout-png crossings compare model records \
  records-ripple records-toggles records-step datasheet clean

all: sizes test

setup: $(VENV)/.done

$(VENV)/.done:
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check numpy pytest matplotlib
	touch $@

osdi: $(OSDI)

$(OSDI): model/abidingrail.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# sg13_lv tables and the sizes taken from them
tables: setup
	$(PYTHON) -m abidingrail.tables --out $(BUILD)/tables

sizes: tables
	$(PYTHON) -m abidingrail.size --tables $(BUILD)/tables --out spice/sizes.spice

# one range at the typical corner, on transistors, with the drawn blocks extracted
sim: layout $(OSDI)
	@mkdir -p $(BUILD)
	@for bench in $(SIM_BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt --samples 0 | tee $(BUILD)/sim_$$bench.log || exit 1; \
	done
	$(PYTHON) -m abidingrail.plots --range $(RANGE) --from $(BUILD)/signoff --out $(BUILD)/plots

# every bench at every corner, with the fixed-seed mismatch runs, and the recorded runs that
# the datasheet carries at every corner
corners: layout $(OSDI)
	signoff run $(CONFIG)
	signoff sim $(CONFIG) ff_gain ea_window load_step_sleep range_change well_supply --corner tt,slow,fast \
	  --samples 0 --out $(BUILD)/corners
	signoff sim $(CONFIG) supply_step --corner tt,slow,fast --samples 0 --out $(BUILD)/supply_step

signoff: corners

test: setup
	$(PYTHON) -m pytest -q tests

# recorded runs with no locked row
runs: layout $(OSDI)
	signoff sim $(CONFIG) ff_gain divider_ac psrr_no_ff ea_window --corner tt --samples 0 \
	  --out $(BUILD)/runs

# GDS, the kit's DRC and LVS, and the extracted netlist simulated at tt, for each drawn block
layout: setup $(foreach block,$(LAYOUT_BLOCKS),layout-$(block))

# Each klayout process gets its own TMPDIR, where the kit's PCell library writes a module.
layout-%: $(LAYOUT_DIR)/%.gds $(LAYOUT_DIR)/%.cdl $(LAYOUT_DIR)/%.extracted.spice
	rm -rf $(LAYOUT_DIR)/$*/drc $(LAYOUT_DIR)/$*/lvs
	mkdir -p $(LAYOUT_DIR)/$*/drc $(LAYOUT_DIR)/$*/lvs $(LAYOUT_DIR)/$*/tmp
	TMPDIR=$(abspath $(LAYOUT_DIR)/$*/tmp) $(PYTHON_EXE) $(KLAYOUT_TECH)/drc/run_drc.py \
	  --path=$(LAYOUT_DIR)/$*.gds --topcell=$* --run_dir=$(LAYOUT_DIR)/$*/drc \
	  --mp=1 --density_thr=1 --no_density > $(LAYOUT_DIR)/$*/drc.log 2>&1 \
	  || { grep -E "Violated|ERROR" $(LAYOUT_DIR)/$*/drc.log >&2; echo "$*: DRC failed" >&2; exit 1; }
	grep -q "Number of DRC errors for maximum rule set: 0" $(LAYOUT_DIR)/$*/drc.log \
	  || { echo "$*: DRC gave no count of errors" >&2; exit 1; }
	@echo "$*: DRC clean"
# The deck's LU.b passes an N+ active when any part of it is near a tap, so every part is checked here.
	$(PYTHON_EXE) layout/latchup.py $(LAYOUT_DIR)/$*.gds --topcell $*
# run_lvs.py exits 0 on a mismatch too, so its log is judged
	TMPDIR=$(abspath $(LAYOUT_DIR)/$*/tmp) $(PYTHON_EXE) $(KLAYOUT_TECH)/lvs/run_lvs.py \
	  --layout=$(LAYOUT_DIR)/$*.gds --netlist=$(LAYOUT_DIR)/$*.cdl --topcell=$* \
	  --run_dir=$(LAYOUT_DIR)/$*/lvs > $(LAYOUT_DIR)/$*/lvs.log 2>&1 \
	  || { tail -20 $(LAYOUT_DIR)/$*/lvs.log >&2; echo "$*: LVS failed to run" >&2; exit 1; }
	grep -q "Netlists match" $(LAYOUT_DIR)/$*/lvs.log && ! grep -q "don't match" $(LAYOUT_DIR)/$*/lvs.log \
	  || { grep -E "ERROR|match" $(LAYOUT_DIR)/$*/lvs.log >&2; echo "$*: LVS mismatch" >&2; exit 1; }
	@echo "$*: LVS matched"
	signoff sim signoff/$*.toml $(LAYOUT_BENCH_$*) --corner tt --samples 0 -j 1 > $(LAYOUT_DIR)/$*/sim.log 2>&1; \
	  status=$$?; cat $(LAYOUT_DIR)/$*/sim.log; \
	  if [ $$status -ne 0 ] || grep -q "not measured" $(LAYOUT_DIR)/$*/sim.log; then \
	    echo "$*: the extracted netlist did not simulate" >&2; exit 1; fi

# signoff reads the GDS, so make must not remove it as an intermediate
.SECONDARY: $(foreach block,$(LAYOUT_BLOCKS),$(LAYOUT_DIR)/$(block).gds $(LAYOUT_DIR)/$(block).cdl $(LAYOUT_DIR)/$(block).extracted.spice)

$(LAYOUT_DIR)/%.gds: layout/%.py layout/kit.py layout/rows.py layout/cdl.py spice/%.spice spice/sizes.spice
	mkdir -p $(LAYOUT_DIR)/$*/tmp
	TMPDIR=$(abspath $(LAYOUT_DIR)/$*/tmp) $(PYTHON_EXE) layout/$*.py --out $@

$(LAYOUT_DIR)/%.cdl: spice/%.spice spice/sizes.spice layout/cdl.py
	$(PYTHON) layout/cdl.py spice/$*.spice --out $@

# Magic gives every finger of a multi-finger device as a device of its own, which made the
# benches up to 20 times slower. The fingers on the same four nets are joined into one device
# with ng, with their junction areas summed, and every extracted capacitor is kept. The rppd
# strips in series are joined into sections of one 393.5 um unit, with the capacitance of the
# dropped joints split between the section's ends, because the hundred-odd joints of ff_amp's
# strips left the operating point at ss and 0 C without a solution. Couplings under 0.1 fF go
# to VSS at both ends, which made the dc benches fifteen times faster with the same results.
$(LAYOUT_DIR)/%.extracted.spice: $(LAYOUT_DIR)/%.gds layout/fingers.py
	signoff extract -D extracted= signoff/$*.toml $*
	$(PYTHON) layout/fingers.py build/extracted/$*.spice --out $@

# small pictures of the drawn blocks for the documents
layout-png: $(foreach block,$(LAYOUT_BLOCKS),doc/$(block).png)

doc/%.png: $(LAYOUT_DIR)/%.gds layout/render.py
	mkdir -p $(LAYOUT_DIR)/$*/render
	TMPDIR=$(abspath $(LAYOUT_DIR)/$*/render) $(PYTHON_EXE) layout/render.py $< --out $@ --width 300

# each block's shortest bench at the crossed corners, outside CI (doc/corner_crossings.md)
CROSSINGS := ss_hot,ff_cold,ff_low,ss_high,ff_rc_wcs,ss_rc_bcs
crossings: layout $(OSDI)
	signoff sim runs/crossings.toml regulation well_level psrr ea_window ff_loop level_loop \
	  --corner $(CROSSINGS) --samples 0 -j 4 --out $(BUILD)/crossings

# the rows that count with the core extracted, from the schematic and from the layout
compare: layout $(OSDI)
	signoff sim $(CONFIG) psrr psrr_sleep loop_gain ff_loop level_loop --schematic --corner tt,slow,fast --samples 0 -j 4 \
	  --out $(BUILD)/compare/schematic
	signoff sim $(CONFIG) psrr psrr_sleep loop_gain ff_loop level_loop --corner tt,slow,fast --samples 0 -j 4 \
	  --out $(BUILD)/compare/extracted

# the behavioural model's bench at every corner, then the long records on the model
model: layout $(OSDI)
	signoff sim $(CONFIG) model --corner tt,slow,fast --samples 0 -j 3 --out $(BUILD)/model/bench
	@status=0; for corner in tt slow fast; do \
	  $(MAKE) --no-print-directory records CORNER=$$corner || status=1; \
	done; exit $$status

# Long records on the behavioural model at CORNER, from the card that make model writes. Each
# writes its JSON (a failure too) and PNG to build/model/records, and make records runs all
# three before it reports a failure.
CORNER ?= tt
MODEL_CARD ?= $(BUILD)/model/bench/spec/model/$(CORNER)/model.spice
MODEL_HEADER ?= $(dir $(MODEL_CARD))header.spice
MODEL_OSDI ?= $(BUILD)/model/abidingrail.osdi
TRANSISTOR_STEP ?= $(BUILD)/signoff/abidingrail/spec/load_step/$(CORNER)/step.dat
RECORDS_DIR := $(BUILD)/model/records
LOAD_SEED := 1
RECORD_OPTIONS = --card $(MODEL_CARD) --header $(MODEL_HEADER) --osdi $(MODEL_OSDI) --corner $(CORNER) \
  --out $(RECORDS_DIR) --target $@

records: setup
	@status=0; for record in ripple toggles step; do \
	  $(MAKE) --no-print-directory records-$$record || status=1; \
	done; exit $$status

# 1 ms of a 25 MHz clock (25000 cycles), each cycle at a level from 1 to 10 mA with 1 ns edges
records-ripple: setup
	$(PYTHON) -m abidingrail.records ripple $(RECORD_OPTIONS) --seed $(LOAD_SEED) --clock 25meg \
	  --cycles 25000 --low 1m --high 10m --edge 1n

# The model settles within about 25 us of a toggle. The toggles come 51.3 us apart, so that
# each meets the 100 kHz ripple at another phase.
# The servo's millisecond tail leaves up to about 30 uV of drift a ripple period, under 5 % of
# the smallest excursion (about 1 mV), so a toggle counts as settled within 50 uV.
records-toggles: setup
	$(PYTHON) -m abidingrail.records toggles $(RECORD_OPTIONS) --toggles 120 --spacing 51.3u --edge 10n --load 1m \
	  --settled 50u

records-step: setup
	$(PYTHON) -m abidingrail.records step $(RECORD_OPTIONS) --transistor $(TRANSISTOR_STEP)

# doc/datasheet.md and its plots, from the last make corners and make compare; it starts no run
datasheet: setup
	$(PYTHON) -m abidingrail.datasheet

clean:
	rm -rf $(BUILD)

# prints a variable, e.g. make -s print-PYTHON_EXE
print-%:
	@echo '$($*)'
