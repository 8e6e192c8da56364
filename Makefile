VENV = build/venv
PYTHON ?= $(VENV)/bin/python
ROBLEN = $(PYTHON) -m roblen.cli

# every recipe, and every bench command that signoff starts from one, finds the project's environment first
SYSTEM_PATH := $(subst $(abspath $(VENV))/bin:,,$(PATH))
export PATH := $(abspath $(VENV))/bin:$(PATH)
export VIRTUAL_ENV := $(abspath $(VENV))
EXTRACTED = ind_octagon ind_hairpin ind_pair ind_pair_a ind_pair_a_reversed ind_pair_c ind_serpentine lcsection lcsection_c

.PHONY: all setup build extract views test signoff coupling section eye study sizing clean

all: build extract

# PYTHON ENVIRONMENT
setup:
	PATH="$(SYSTEM_PATH)" python3.11 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -e ".[test]"

# DRAWN VIEWS
build:
	$(ROBLEN) build --out build

views: build
	cp build/spice/*.spice spice/
	cp build/lef/*.lef lef/
	cp build/couplings/*.json couplings/

# OWN EXTRACTION
extract: build
	@mkdir -p build/pex
	for cell in $(EXTRACTED); do \
	  $(ROBLEN) extract --gds build/gds/$$cell.gds --cell $$cell \
	    --windings build/windings/$$cell.json --schematic build/spice/$$cell.spice \
	    --out build/pex/$$cell.spice --work build/extract/$$cell || exit 1; \
	done

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider

signoff: build extract
	signoff run signoff/dlc6.toml

# BENCHES
# the line that the benches hold, until the block is drawn: one section, fed at VG
LINE ?= lcsection
VG ?= 0.6
BENCHES = sp noise startup op eye
CORES ?= 2

# The bench targets read the views that make build extract wrote, and rebuild nothing.

# coupling reaches the simulation: the table's k, k = 0 and every k reversed
coupling:
	signoff sim signoff/dlc6.toml coupling --out build/benches/coupling

# every bench of the specification on the line, at every corner
section:
	for bench in $(BENCHES); do \
	  signoff sim signoff/dlc6.toml $$bench -D line=$(LINE) -D vg=$(VG) -j $(CORES) --out build/benches/$$bench || exit 1; \
	done

# the 2^15-1 eye with VDDC on and off
eye:
	signoff sim signoff/dlc6.toml eye_long -D line=$(LINE) -D vg=$(VG) -j $(CORES) --out build/benches/eye_long

# ARRANGEMENT STUDY AND SIZING
# every candidate at every corner, drains on, couplings zeroed, VDDC at 0 V and W halved
ARRANGEMENTS = a,a_reversed,b,c,c_input,a_nolast,a_reversed_nolast,b_nolast,c_nolast,c_input_nolast
study:
	$(ROBLEN) study --arrangements $(ARRANGEMENTS) --fc 30e9,45e9,55e9,60e9,75e9 --jobs $(CORES) --out build/study \
	  --tables doc/reports/arrangement-study-tables.md --detail 55

# dlc6's sizing, with its ngspice sweep
sizing:
	$(ROBLEN) size --sections 6 --z0 50 --bw 20e9 --sweep --jobs $(CORES) --work build/size -o designs/dlc6/sizing.json

clean:
	rm -rf build
