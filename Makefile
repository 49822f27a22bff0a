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
	$(PYTHON) -m driverslice.build --out $(BUILD)/gds --prefix "$(PREFIX)" $(CELLS)

cdl: $(SETUP)
	$(PYTHON) -m driverslice.views.cdl --out $(BUILD)/cdl --prefix "$(PREFIX)" $(CELLS)

lef: gds cdl
	$(PYTHON) -m driverslice.views.lef --gds $(BUILD)/gds --cdl $(BUILD)/cdl --out $(BUILD)/lef --prefix "$(PREFIX)" $(CELLS)

verilog: cdl
	$(PYTHON) -m driverslice.views.verilog --cdl $(BUILD)/cdl --out $(BUILD)/verilog --prefix "$(PREFIX)" $(CELLS)

extract: gds
	signoff extract signoff/driverslice.toml $(CELLS)

# Copy the rebuilt abstracts and models over the committed ones
views: lef verilog
	cp $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/verilog/*.v verilog/

test: $(SETUP)
	$(PYTHON) -m pytest -v tests

signoff: gds lef verilog
	signoff run signoff/driverslice.toml

check: test signoff

.PHONY: all setup gds cdl lef verilog extract views test signoff check
