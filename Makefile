# postdiode-tia: build, typical results, and sign-off
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := trim power function stability startup sweep headroom
DECODER := build/circuit/trim_decoder.spice

.PHONY: all decoder layout layout-png typical check test signoff tables sweep noise-table clean

all: typical

decoder: $(DECODER)

$(DECODER): rtl/trim_decoder.sv scripts/decoder_netlist.py
	$(PYTHON) scripts/decoder_netlist.py --out $@

# tia_stages and rf_array from the kit's PCells
layout:
	$(PYTHON) layout/draw_core.py --out build/gds

# pictures of the drawn cells for the README
layout-png: layout
	$(PYTHON) scripts/layout_png.py

# every bench once at the typical corner, nominal devices
typical: $(DECODER) layout
	@for bench in $(BENCHES); do \
	  signoff sim signoff/postdiode_tia.toml $$bench --corner tt --samples 0 || exit 1; \
	done

check: test signoff

test: $(DECODER)
	$(PYTHON) -m pytest -q tests

signoff: $(DECODER) layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@echo "Open items (signoff/pending):"; grep -vE '^\s*(#|$$)' signoff/pending || true
	@for config in $(CONFIGS); do \
	  signoff run $$config > build/signoff-$$(basename $$config .toml).log 2>&1; status=$$?; \
	  cat build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || exit 1; \
	  test $$status -eq 0 || exit $$status; \
	done

# gm/ID and gate-capacitance tables that the circuit is sized from
tables:
	$(PYTHON) scripts/device_tables.py --kind nmos --length 0.13 --vds 0.3
	$(PYTHON) scripts/device_tables.py --kind pmos --length 0.2 --vds 0.35

# input-device size sweep at tt, with its table (doc/abidi_sweep.rst)
sweep: $(DECODER)
	$(PYTHON) scripts/sweep_table.py

# noise contributions by block at tt, 27 C and 85 C
noise-table: $(DECODER)
	$(PYTHON) scripts/noise_table.py

clean:
	rm -rf build
