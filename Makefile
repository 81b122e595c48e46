# Esmaj flow

PYTHON ?= python3.11
LAYOUT_PYTHON ?= python3.12
VENV := .venv
LAYOUT_VENV := .venv-layout
PY := $(VENV)/bin/python
BUILD := build
CELLS := esmaj_atmr_1 esmaj_atmrst_1 esmaj_atmrl_1 esmaj_cel2_1
KIT_CELLS := sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nand3_1
DRIVER_CELLS := sg13g2_buf_1 sg13g2_buf_4 sg13g2_inv_1
EXTRACTED_KIT := $(KIT_CELLS:%=--kit-netlist $(BUILD)/extracted/%.spice)
JOBS ?= $(shell nproc)

LAYOUT_SOURCES := esmaj/layout.py esmaj/generator.py esmaj/tech/rules.py esmaj/tech/template.py esmaj/tech/sg13g2_lclayout.py
GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
EXTRACTED := $(CELLS:%=$(BUILD)/extracted/%.spice)
DRIVERS := $(DRIVER_CELLS:%=$(BUILD)/extracted/%.spice)
CORNERS := typ_1p20V_25C slow_1p08V_125C
LIBS := $(CORNERS:%=$(BUILD)/lib/esmaj_%.lib)
VERILOG_LIB := lib/esmaj_typ_1p20V_25C.lib
VERILOG := $(CELLS:%=$(BUILD)/verilog/%.v)

.PHONY: all venv layout lef extract drivers lib verilog place lclayout-trial pin-access sizing delay test signoff check clean

all: lef lib verilog drivers

# Python environment of the project, with the pinned lclayout and klayout
$(VENV)/installed: pyproject.toml constraints.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --no-cache-dir --constraint constraints.txt -e '.[test]'
	touch $@

# lclayout's own environment on Python 3.12, where its routes are repeatable
$(LAYOUT_VENV)/installed: constraints.txt
	$(LAYOUT_PYTHON) -m venv $(LAYOUT_VENV)
	$(LAYOUT_VENV)/bin/python -m pip install --quiet --no-cache-dir --constraint constraints.txt lclayout klayout
	touch $@

venv: $(VENV)/installed $(LAYOUT_VENV)/installed

# Draw each cell with its own generator, from its schematic's nets and its committed device order
.SECONDEXPANSION:
$(BUILD)/gds/%.gds: cells/$$*/$$*.cdl cells/$$*/layout.py $(LAYOUT_SOURCES) $(VENV)/installed
	$(PY) -m esmaj.layout draw $* --build $(BUILD)

layout: $(GDS)

# Place a cell once; commit only cells/NAME/placement.json
place: venv
	@test -n "$(CELL)" || { echo "usage: make place CELL=NAME"; exit 2; }
	$(PY) -m esmaj.layout place $(CELL) --build $(BUILD)

# Try lclayout on every cell outside CI, and write the outcome at the end of doc/layout.md
lclayout-trial: venv
	$(PY) -m esmaj.trial $(CELLS) --build $(BUILD)/lclayout_trial --doc doc/layout.md --jobs $(JOBS)

$(BUILD)/lef/esmaj.lef: $(GDS) esmaj/views/lef.py
	@mkdir -p $(dir $@)
	$(PY) -m esmaj.views.lef --gds-dir $(BUILD)/gds --out $@ $(CELLS)

lef: $(BUILD)/lef/esmaj.lef

# Access points of every signal pin between kit cells, from OpenROAD
pin-access: $(BUILD)/lef/esmaj.lef
	$(PY) -m esmaj.pin_access --lef $< --work $(BUILD)/pin_access

# The netlists that signoff simulates, which the characteriser must use too
# (one run for all cells, since each signoff run empties its own folder first)
$(EXTRACTED) &: $(GDS) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).cdl)
	signoff extract signoff/esmaj.toml $(CELLS)

extract: $(EXTRACTED)

# The kit cells that drive and load the latch in benches/driven.py, extracted after the cells,
# so that the two signoff extract runs never share their run folder
$(DRIVERS) &: $(EXTRACTED)
	signoff extract signoff/esmaj.toml $(DRIVER_CELLS)

drivers: $(DRIVERS)

# Liberty at both corners from ngspice runs on the extracted netlists, in one pool of nproc runs;
# commit lib/ as rebuilt
$(LIBS) &: $(EXTRACTED) $(BUILD)/lef/esmaj.lef esmaj/char.py esmaj/spice.py esmaj/views/liberty.py \
		esmaj/views/verilog.py
	$(PY) -m esmaj.char $(CORNERS:%=--corner %) --netlists $(BUILD)/extracted --lef $(BUILD)/lef/esmaj.lef \
		--out-dir $(BUILD)/lib $(CELLS)

lib: $(LIBS)

# Verilog models whose specify delays come from the committed typical Liberty file;
# commit verilog/ as rebuilt
$(VERILOG) &: $(VERILOG_LIB) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).cdl) esmaj/views/verilog.py $(VENV)/installed
	$(PY) -m esmaj.views.verilog --liberty $(VERILOG_LIB) --out $(BUILD)/verilog $(CELLS)

verilog: $(VERILOG)

# Schematic sizing sweep over 45 conditions, and the schematics' delays
sizing: venv
	$(PY) -m esmaj.sizing --cell esmaj_atmr_1
	$(PY) -m esmaj.sizing --cell esmaj_atmrst_1
	$(PY) -m esmaj.sizing --cell esmaj_cel2_1
	$(PY) -m esmaj.sizing --cell esmaj_atmr_1 --delay
	$(PY) -m esmaj.sizing --cell esmaj_atmrst_1 --delay
	$(PY) -m esmaj.sizing --cell esmaj_cel2_1 --delay
	$(PY) -m esmaj.sizing --delay --baseline

# Delays of the extracted cells beside the extracted NAND TMR voter's
delay: $(EXTRACTED)
	signoff extract signoff/esmaj.toml $(KIT_CELLS)
	for cell in $(CELLS); do \
		$(PY) -m esmaj.sizing --cell $$cell --delay --netlist $(BUILD)/extracted/$$cell.spice $(EXTRACTED_KIT) || exit 1; \
	done
	$(PY) -m esmaj.sizing --delay --baseline $(EXTRACTED_KIT)

# One pytest worker per core, each with its own run folders under pytest's temporary folder.
# An idle worker takes tests queued on a busy one, since a few layout and OpenROAD tests take most
# of the time. The workers print no module lines, so -v names each test as it ends.
test: all
	$(PY) -m pytest -n $(JOBS) --dist worksteal -v --durations=10

signoff: all
	signoff run signoff/esmaj.toml

check: test signoff

clean:
	rm -rf $(BUILD)
