# postdiode-tia: build, typical results, and sign-off

# the pinned packages live in build/venv, and its bin/ comes first for every recipe, so that
# python3 here and in the benches that signoff starts is the environment's
BASE_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
# matplotlib's cache
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
# no bytecode beside the kit's PCell sources
export PYTHONDONTWRITEBYTECODE := 1

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := trim power function stability startup sweep headroom model enable loop loop_stability overload loop_power loop_null logic
DECODER := build/circuit/trim_decoder.spice
MODEL := build/model/postdiode_tia.osdi

.PHONY: all packages decoder model layout layout-png floor-plan typical check test signoff plots tables sweep noise-table sensitivity clean

all: typical

# the environment, made anew for each change of the list; its copy of the list is the stamp
PACKAGES := $(VENV)/requirements.txt

packages: $(PACKAGES)

$(PACKAGES): requirements.txt
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check --no-cache-dir -r requirements.txt
	cp requirements.txt $@

decoder: $(DECODER)

$(DECODER): rtl/trim_decoder.sv scripts/decoder_netlist.py | $(PACKAGES)
	$(PYTHON) scripts/decoder_netlist.py --out $@

model: $(MODEL)

$(MODEL): model/postdiode_tia.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# the drawn blocks from the kit's PCells, one script a block (layout/kit.py is what they share)
LAYOUT := $(patsubst layout/%.py,%,$(filter-out layout/kit.py layout/floor_plan.py,$(wildcard layout/*.py)))

layout: $(PACKAGES)
	@for cell in $(LAYOUT); do $(PYTHON) layout/$$cell.py --out build/gds || exit 1; done

# pictures of the drawn blocks in doc/
layout-png: $(PACKAGES)
	@for cell in $(LAYOUT); do $(PYTHON) layout/$$cell.py --out build/gds --png doc || exit 1; done

# the blocks placed in the macro's outline, with the nets' estimated loads, and its picture in doc/
floor-plan: layout $(DECODER)
	$(PYTHON) layout/floor_plan.py --png doc

# every bench once at the typical corner, nominal devices
typical: $(PACKAGES) $(DECODER) $(MODEL) layout
	@for bench in $(BENCHES); do \
	  signoff sim signoff/postdiode_tia.toml $$bench --corner tt --samples 0 || exit 1; \
	done

# CI draws the datasheet's plots from its own run, so a plot that cannot be made fails it
check: $(PACKAGES) test signoff
	$(PYTHON) scripts/datasheet_plots.py --out build/plots

test: $(PACKAGES) $(DECODER)
	$(PYTHON) -m pytest -q tests

# Every configuration at once: the blocks' own are short and mostly on one thread, so they run
# beside the macro's, each in its own build/signoff/NAME; each log is printed whole once all end.
signoff: $(PACKAGES) $(DECODER) $(MODEL) layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@echo "Open items (signoff/pending):"; grep -vE '^\s*(#|$$)' signoff/pending || true
	@runs=""; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/signoff-$$name.log 2>&1 & runs="$$runs $$!:$$name"; \
	done; \
	failed=0; for run in $$runs; do \
	  wait $${run%%:*} || failed=1; \
	  cat build/signoff-$${run#*:}.log; \
	  tail -n 1 build/signoff-$${run#*:}.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || failed=1; \
	done; \
	exit $$failed

# the datasheet's plots in doc/, from the last signoff run of signoff/postdiode_tia.toml
plots: $(PACKAGES)
	$(PYTHON) scripts/datasheet_plots.py --out doc

# gm/ID and gate-capacitance tables that the circuit is sized from
tables: $(PACKAGES)
	$(PYTHON) scripts/device_tables.py --kind nmos --length 0.13 --vds 0.3
	$(PYTHON) scripts/device_tables.py --kind pmos --length 0.2 --vds 0.35

# input-device size sweep at tt, with its table (doc/abidi_sweep.rst)
sweep: $(PACKAGES) $(DECODER)
	$(PYTHON) scripts/sweep_table.py

# noise contributions by block at tt, 27 C and 85 C
noise-table: $(PACKAGES) $(DECODER)
	$(PYTHON) scripts/noise_table.py

# long PRBS through the model with its noise, at tt and the worst corner (doc/sensitivity.rst)
sensitivity: $(PACKAGES) $(DECODER) $(MODEL) layout
	$(PYTHON) scripts/sensitivity.py

clean:
	rm -rf build
