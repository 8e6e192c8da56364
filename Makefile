VENV = build/venv
PYTHON ?= $(VENV)/bin/python
ROBLEN = $(PYTHON) -m roblen.cli

# every recipe, and every bench command that signoff starts from one, finds the project's environment first
SYSTEM_PATH := $(subst $(abspath $(VENV))/bin:,,$(PATH))
export PATH := $(abspath $(VENV))/bin:$(PATH)
export VIRTUAL_ENV := $(abspath $(VENV))
EXTRACTED = ind_octagon ind_hairpin ind_pair ind_pair_a ind_pair_a_reversed ind_pair_c ind_serpentine lcsection lcsection_c \
            dlc6 dlc6_two

.PHONY: all setup build extract views line test signoff coupling section eye eye-check study sizing clean \
        layout-check bench mc crossings datasheet xschem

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
	  rails=; [ -f build/rails/$$cell.json ] && rails="--rails build/rails/$$cell.json"; \
	  $(ROBLEN) extract --gds build/gds/$$cell.gds --cell $$cell \
	    --windings build/windings/$$cell.json --schematic build/spice/$$cell.spice \
	    --out build/pex/$$cell.spice --work build/extract/$$cell $$rails || exit 1; \
	done

# the block from its sizing, one file a cell, and merged into one layout
line:
	$(ROBLEN) build line --from designs/dlc6/sizing.json -o build/dlc6
	$(PYTHON) -m roblen.merge build/dlc6/gds dlc6 -o build/dlc6/dlc6.gds

# OWN LAYOUT CHECK
# guard rings and shields of every section, on the views that make build wrote
layout-check:
	status=0; for cell in dlc6 dlc6_two; do \
	  $(ROBLEN) check --gds build/gds/$$cell.gds --cell $$cell --windings build/windings/$$cell.json || status=1; \
	done; exit $$status

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider

signoff: build extract
	signoff run signoff/dlc6.toml
	signoff run signoff/flash3.toml

# BENCHES
# the line that make section holds: one section, fed at VG
LINE ?= lcsection
VG ?= 0.6
BENCHES = sp noise startup op eye
CORES ?= 2

# The bench targets read the views that make build extract wrote, and rebuild nothing.

# coupling reaches the simulation: the table's k, k = 0 and every k reversed, then on two sections only the
# rows across sections
coupling:
	signoff sim signoff/dlc6.toml coupling --out build/benches/coupling
	signoff sim signoff/dlc6.toml coupling_two --out build/benches/coupling_two

# every bench of the specification on the line, at every corner
section:
	for bench in $(BENCHES); do \
	  signoff sim signoff/dlc6.toml $$bench -D line=$(LINE) -D vg=$(VG) -j $(CORES) --out build/benches/$$bench || exit 1; \
	done

# the 2^15-1 eye on the block with VDDC on and off, one corner after another, each cut into runs on CORES cores
EYE_CORNERS ?= tt,slow_hot,fast_cold,fast_hot
eye:
	signoff sim signoff/dlc6.toml eye_long --corner $(EYE_CORNERS) -j 1 -D jobs=$(CORES) --out build/benches/eye_long
	$(PYTHON) -m roblen.provenance --out build/benches/eye_long/run.json \
	  --command "make eye EYE_CORNERS=$(EYE_CORNERS) CORES=$(CORES)"

# the segmented 2^15-1 eye on CORES cores against one whole run on one core, on one section at tt
EYE_CHECK ?= build/benches/eye_check
eye-check:
	status=0; signoff sim signoff/dlc6.toml eye_long --corner tt -D line=lcsection -D vg=0.6 -D jobs=$(CORES) \
	  -D long_eye="--vddc on --against-whole" --out $(EYE_CHECK) || status=1; \
	cat $(EYE_CHECK)/spec/eye_long/tt/command.log; exit $$status

# CHARACTERISATION
# every bench on the extracted block at one corner: a locked corner, or a section of the kit's cornerMOSlv at
# typical resistors and capacitors, 1.2 V and 27 C unless RES, CAP, VDD or TEMP say otherwise
CORNER ?= tt
bench:
	$(ROBLEN) bench --corner "$(CORNER)" $(if $(RES),--res "$(RES)") $(if $(CAP),--cap "$(CAP)") \
	  $(if $(VDD),--vdd "$(VDD)") $(if $(TEMP),--temp "$(TEMP)") --jobs $(CORES) --out build/bench

# N fixed-seed mismatch samples of sp and op at tt
N ?= 200
SEED ?= 1
mc:
	$(ROBLEN) mc --samples "$(N)" --seed "$(SEED)" --jobs $(CORES) --out build/mc

# the sp bench at the crossings of the locked corners
crossings:
	$(ROBLEN) crossings --jobs $(CORES) --out build/crossings

datasheet:
	$(ROBLEN) datasheet --jobs $(CORES) --out doc/datasheet

# XSCHEM
# the sp testbench drawn in xschem at tt: K lines, xschem's netlist and one ngspice run in build/xschem.
# xschem needs HOME/.xschem, and CI starts with an empty HOME.
xschem:
	mkdir -p "$$HOME/.xschem"
	$(PYTHON) xschem/run_sp.py --out build/xschem

# ARRANGEMENT STUDY AND SIZING
# every candidate at every corner, drains on, couplings zeroed, VDDC at 0 V and W halved
ARRANGEMENTS = a,a_reversed,b,c,c_input,a_nolast,a_reversed_nolast,b_nolast,c_nolast,c_input_nolast
study:
	$(ROBLEN) study --arrangements $(ARRANGEMENTS) --fc 30e9,45e9,55e9,60e9,75e9 --jobs $(CORES) --out build/study \
	  --tables doc/reports/arrangement-study-tables.md --detail 55

# dlc6's sizing, with its ngspice sweep. The bias is the bias comparison's plain replica at 19 mW at fast_hot, and
# the VG decoupling is small enough that VG settles before the start-up bench's kick at 5 ns.
sizing:
	$(ROBLEN) size --sections 6 --z0 50 --bw 20e9 --current 0.918e-3 --reference-ohm 2414 --decoupling 0.2e-12 \
	  --sweep --jobs $(CORES) \
	  --work build/size -o designs/dlc6/sizing.json

clean:
	rm -rf build
