# driverslice build
PYTHON ?= python3
CELLS := slice_inv_x4 slice_tap slice_rail
PREFIX ?=

all: gds lef verilog extract

gds:
	$(PYTHON) -m driverslice.build --out build/gds --prefix "$(PREFIX)" $(CELLS)

lef: gds
	$(PYTHON) -m driverslice.lef --gds build/gds --out build/lef $(CELLS)

verilog:
	$(PYTHON) -m driverslice.verilog --out build/verilog $(CELLS)

extract: gds
	signoff extract signoff/driverslice.toml $(CELLS)

# Copy the rebuilt abstracts and models over the committed ones
views: lef verilog
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/

test:
	$(PYTHON) -m pytest -q tests

signoff: gds lef verilog
	signoff run signoff/driverslice.toml

check: test signoff

.PHONY: all gds lef verilog extract views test signoff check
