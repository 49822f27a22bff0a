# driverslice build
PYTHON ?= python3
SHELL := /bin/bash
LOGIC_CELLS := slice_inv_x2 slice_inv_x4 slice_inv_x8 slice_nand2_x2 slice_nand2_x4 slice_oen slice_rxbuf
CELLS := $(LOGIC_CELLS) slice_tap slice_rail slice_decap slice_esd2
PREFIX ?=
BUILD ?= build
KIT_CELLS := sg13g2_inv_4 sg13g2_nand2_2 sg13g2_inv_1 sg13g2_inv_2 sg13g2_inv_8 sg13g2_buf_4 sg13g2_dfrbp_1 sg13g2_decap_8
LIB_CORNERS := tt ss
EXTRA_CORNERS := ff sf fs
MAX_RUNS := 400
RAIL_TABLE ?= tests/cases/rail_vias.csv

# Wall time and core seconds of a step, for doc/ci_budget.rst
TIMED = /usr/bin/time -f "time: $(1) %e s wall, %U s user, %S s system"

SETUP := build/setup.txt

# Import this checkout's package first, whichever checkout the editable install points at
export PYTHONPATH := $(CURDIR)

all: gds lef verilog extract lib demo

# Install the package and pytest once for this clone
setup: $(SETUP)

$(SETUP): pyproject.toml
	$(PYTHON) -m pip install -q -e ".[test]"
	@mkdir -p $(dir $(SETUP))
	$(PYTHON) -c "import sys, pytest, klayout; print(sys.executable, 'pytest', pytest.__version__, 'klayout', klayout.__version__)" > $@
	@echo "setup: installed for $$(cat $@)"

gds: $(SETUP)
	$(call TIMED,gds) $(PYTHON) -m driverslice.build --array --out $(BUILD)/gds --cdl $(BUILD)/cdl --verilog $(BUILD)/verilog --prefix "$(PREFIX)" $(CELLS)

cdl: $(SETUP)
	$(PYTHON) -m driverslice.views.cdl --out $(BUILD)/cdl --prefix "$(PREFIX)" $(CELLS)

lef: gds cdl
	$(PYTHON) -m driverslice.views.lef --gds $(BUILD)/gds --cdl $(BUILD)/cdl --out $(BUILD)/lef --prefix "$(PREFIX)" $(CELLS)

# Verilog delays come from the committed typical Liberty, whose cells carry no prefix
verilog: cdl
	$(PYTHON) -m driverslice.views.verilog --cdl $(BUILD)/cdl --lib lib/driverslice_tt.lib --lib-prefix "" \
	  --out $(BUILD)/verilog --prefix "$(PREFIX)" $(CELLS)

# The slices and the kit cells that the timing benches compare them with
extract: gds
	$(call TIMED,extract) signoff extract signoff/driverslice.toml $(CELLS) $(KIT_CELLS)

# Own characterisation at the corners that CI signs off, on the netlists of signoff extract
lib: extract
	$(MAKE) --no-print-directory characterise

# The same on the netlists already extracted
characterise: $(SETUP)
	$(foreach corner,$(LIB_CORNERS),$(call TIMED,lib $(corner)) $(PYTHON) -m driverslice.characterise --corner $(corner) --netlists build/extracted \
	  --out $(BUILD)/lib/$(PREFIX)driverslice_$(corner).lib --prefix "$(PREFIX)" --max-runs $(MAX_RUNS) $(CELLS) &&) true

# The other corners, for the datasheets
corners: extract
	$(foreach corner,$(EXTRA_CORNERS),$(PYTHON) -m driverslice.characterise --corner $(corner) --netlists build/extracted \
	  --out $(BUILD)/lib/$(PREFIX)driverslice_$(corner).lib --prefix "$(PREFIX)" --max-runs $(MAX_RUNS) $(CELLS) &&) true

# Wiring and load of the pad's c2p and c2p_en nets for timing_oen, and the wiring of its p2c net
# for the receive bench, from the extracted pads
pad-load: $(SETUP)
	$(PYTHON) -m driverslice.characterise.pad_load

# Pieces of the abutment array for the sign-off configuration
array-config: $(SETUP)
	$(PYTHON) -m driverslice.array --config signoff/array.toml $(CELLS)

# Copy the rebuilt abstracts, models and array schematic over the committed ones
views: lef lib verilog
	mkdir -p lib
	cp $(BUILD)/lib/driverslice_tt.lib $(BUILD)/lib/driverslice_ss.lib lib/
	cp $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/verilog/*.v verilog/
	cp $(BUILD)/cdl/slice_array_*.cdl cells/

# The decap bench's tests read the built LEF for the slice's area
test: $(SETUP) extract lef
	$(call TIMED,pytest) $(PYTHON) -m pytest -v tests

# Own layout checks on the build. The merged ring is read from 2 um below
# the pad edge up, so that the supply ties count and the pads' insides do not.
check-rails: gds demo
	$(call TIMED,check-rails) $(PYTHON) -m driverslice.checks.rail_vias --table $(RAIL_TABLE) --prefix "$(PREFIX)" \
	  $(foreach cell,$(CELLS),$(BUILD)/gds/$(PREFIX)$(cell).gds) $(wildcard $(BUILD)/gds/$(PREFIX)slice_array_*.gds)
	$(PYTHON) -m driverslice.checks.rail_vias --table tests/cases/ring_vias.csv --above 178 $(BUILD)/demo/ring_segment.gds

check-lef: lef
	$(PYTHON) -m driverslice.checks.lef_conventions --prefix "$(PREFIX)" $(foreach cell,$(CELLS),$(BUILD)/lef/$(PREFIX)$(cell).lef)

check-repro: $(SETUP)
	$(call TIMED,check-repro) $(PYTHON) -m driverslice.checks.repro --prefix "$(PREFIX)" --demo demo/ring_segment.py $(CELLS)

# Well diodes of the supply benches, held to the built NWell: one contact row across
# slice_tap, and around slice_rail's single contact the least NWell that Act.d allows
check-well: gds
	$(PYTHON) -m driverslice.characterise.well --deck benches/dc_tap.sp --max-area 61.9164 $(BUILD)/gds/$(PREFIX)slice_tap.gds
	$(PYTHON) -m driverslice.characterise.well --deck benches/dc_rail.sp --max-area 0.6885 $(BUILD)/gds/$(PREFIX)slice_rail.gds

checks: check-rails check-lef check-repro check-well

# Demonstrator: slices abutted against the kit's pads
demo: $(SETUP)
	$(call TIMED,demo) $(PYTHON) demo/ring_segment.py --out $(BUILD)/demo

# Picture of the demonstrator for the README
picture: demo
	$(PYTHON) -m driverslice.views.picture $(BUILD)/demo/ring_segment.gds doc/ring_segment.png --size 1200x600
	$(PYTHON) -m driverslice.views.picture $(BUILD)/demo/ring_segment.gds doc/ring_segment_junction.png --box 0,170,80,196 --size 1200x390

# Datasheets from the last sign-off run, with pictures of the layouts
datasheets: $(SETUP)
	$(PYTHON) -m driverslice.views.datasheet --signoff build/signoff/driverslice --gds $(BUILD)/gds --out doc/datasheets \
	  $(LOGIC_CELLS) slice_decap slice_esd2

# Run both sign-off configurations side by side, each on every core, so that
# the serial phases of one are filled by the other's work. Each keeps its log,
# and either one failing fails the target.
signoff: gds lef lib verilog demo
	@mkdir -p $(BUILD)/logs
	@set -o pipefail; \
	$(call TIMED,signoff driverslice) signoff run signoff/driverslice.toml 2>&1 | tee $(BUILD)/logs/signoff_driverslice.log \
	  | sed -u 's/^/driverslice: /' & library=$$!; \
	$(call TIMED,signoff ring_segment) signoff run signoff/ring_segment.toml 2>&1 | tee $(BUILD)/logs/signoff_ring_segment.log \
	  | sed -u 's/^/ring_segment: /' & ring=$$!; \
	wait $$library; library_status=$$?; wait $$ring; ring_status=$$?; \
	echo "signoff: driverslice ended with $$library_status and ring_segment with $$ring_status; logs in $(BUILD)/logs"; \
	test $$library_status -eq 0 -a $$ring_status -eq 0

# Pad junctions of the demonstrator, from the last sign-off run
check-ring:
	$(call TIMED,check-ring) $(PYTHON) -m driverslice.checks.ring --report build/signoff/ring_segment/report.json --gds $(BUILD)/demo/ring_segment.gds

check: test checks signoff check-ring

.PHONY: all setup gds pad-load array-config cdl lef verilog extract lib characterise corners views test check-rails check-lef check-repro check-well checks demo picture datasheets signoff check-ring check
