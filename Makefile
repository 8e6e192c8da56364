VENV = build/venv
PYTHON ?= $(VENV)/bin/python
ROBLEN = $(PYTHON) -m roblen.cli

# every recipe, and every bench command that signoff starts from one, finds the project's environment first
SYSTEM_PATH := $(subst $(abspath $(VENV))/bin:,,$(PATH))
export PATH := $(abspath $(VENV))/bin:$(PATH)
export VIRTUAL_ENV := $(abspath $(VENV))
EXTRACTED = ind_octagon ind_hairpin ind_pair ind_serpentine lcsection

.PHONY: all setup build extract views test signoff coupling clean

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

# coupling reaches the simulation, with the table's k and with every k reversed
coupling: build extract
	signoff sim signoff/dlc6.toml coupling
	signoff sim signoff/dlc6.toml coupling_reversed

clean:
	rm -rf build
