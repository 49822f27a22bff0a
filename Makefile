# driverslice build
PYTHON ?= python3
CELLS := slice_inv_x4 slice_tap slice_rail
PREFIX ?=
BUILD ?= build

all: gds lef verilog extract

gds:
	$(PYTHON) -m driverslice.build --out $(BUILD)/gds --prefix "$(PREFIX)" $(CELLS)

cdl:
	$(PYTHON) -m driverslice.cdl --out $(BUILD)/cdl --prefix "$(PREFIX)" $(CELLS)

lef: gds cdl
	$(PYTHON) -m driverslice.lef --gds $(BUILD)/gds --cdl $(BUILD)/cdl --out $(BUILD)/lef --prefix "$(PREFIX)" $(CELLS)

verilog: cdl
	$(PYTHON) -m driverslice.verilog --cdl $(BUILD)/cdl --out $(BUILD)/verilog --prefix "$(PREFIX)" $(CELLS)

extract: gds
	signoff extract signoff/driverslice.toml $(CELLS)

# Copy the rebuilt abstracts and models over the committed ones
views: lef verilog
	cp $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/verilog/*.v verilog/

test:
	$(PYTHON) -m pytest -v tests

signoff: gds lef verilog
	signoff run signoff/driverslice.toml

check: test signoff

.PHONY: all gds cdl lef verilog extract views test signoff check
