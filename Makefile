# driverslice build
PYTHON ?= python3
CELLS := slice_inv_x4 slice_nand2_x2 slice_tap slice_rail
PREFIX ?=
BUILD ?= build

SETUP := build/setup.txt

all: gds lef verilog extract

# Install the package and pytest once for this clone
setup: $(SETUP)

$(SETUP): pyproject.toml
	$(PYTHON) -m pip install -q -e ".[test]"
	@mkdir -p $(dir $(SETUP))
	$(PYTHON) -c "import sys, pytest, klayout; print(sys.executable, 'pytest', pytest.__version__, 'klayout', klayout.__version__)" > $@
	@echo "setup: installed for $$(cat $@)"

gds: $(SETUP)
	$(PYTHON) -m driverslice.build --array --out $(BUILD)/gds --cdl $(BUILD)/cdl --verilog $(BUILD)/verilog --prefix "$(PREFIX)" $(CELLS)

cdl: $(SETUP)
	$(PYTHON) -m driverslice.views.cdl --out $(BUILD)/cdl --prefix "$(PREFIX)" $(CELLS)

lef: gds cdl
	$(PYTHON) -m driverslice.views.lef --gds $(BUILD)/gds --cdl $(BUILD)/cdl --out $(BUILD)/lef --prefix "$(PREFIX)" $(CELLS)

verilog: cdl
	$(PYTHON) -m driverslice.views.verilog --cdl $(BUILD)/cdl --out $(BUILD)/verilog --prefix "$(PREFIX)" $(CELLS)

extract: gds
	signoff extract signoff/driverslice.toml $(CELLS)

# Copy the rebuilt abstracts, models and array schematic over the committed ones
views: lef verilog
	cp $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/verilog/*.v verilog/
	cp $(BUILD)/cdl/slice_array.cdl cells/

test: $(SETUP)
	$(PYTHON) -m pytest -v tests

# Own layout checks on the build
check-rails: gds
	$(PYTHON) -m driverslice.checks.rail_vias --table tests/cases/rail_vias.csv --prefix "$(PREFIX)" \
	  $(foreach cell,$(CELLS) slice_array,$(BUILD)/gds/$(PREFIX)$(cell).gds)

check-lef: lef
	$(PYTHON) -m driverslice.checks.lef_conventions --prefix "$(PREFIX)" $(foreach cell,$(CELLS),$(BUILD)/lef/$(PREFIX)$(cell).lef)

check-repro: $(SETUP)
	$(PYTHON) -m driverslice.checks.repro --prefix "$(PREFIX)" $(CELLS)

checks: check-rails check-lef check-repro

signoff: gds lef verilog
	signoff run signoff/driverslice.toml

check: test checks signoff

.PHONY: all setup gds cdl lef verilog extract views test check-rails check-lef check-repro checks signoff check
