# meetmargin build and checks
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MACRO_CONFIG := signoff/meetmargin.toml
RTL := build/rtl/macro_ctrl.vvp

# the kit's functional models of its standard cells, for the clock gate
CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
CELL_MODELS := -DFUNCTIONAL -DUNIT_DELAY= $(CELLS)/primitives.v $(CELLS)/sky130_fd_sc_hd.v

.PHONY: deps rtl layout flow picture macro test crossings readme datasheet clean

deps: build/deps.stamp

build/deps.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# The ivlng shim takes the first root module as the model, so the top is named.
rtl: $(RTL)

$(RTL): benches/macro_ctrl.sv rtl/gc_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -s macro_ctrl -o $@ benches/macro_ctrl.sv rtl/gc_ctrl.sv $(CELL_MODELS)

# array core GDS, which signoff reads and never builds
layout: build/layout/gc_array.gds

build/layout/gc_array.gds: layout/gc_array.py
	$(PYTHON) layout/gc_array.py $@

# routed gc_ctrl from the stock flow, whose netlist, parasitics and area other benches read
flow: build/flow/gc_ctrl.v

build/flow/gc_ctrl.v: flow/config.mk flow/constraint.sdc flow/run.sh rtl/gc_ctrl.sv
	flow/run.sh build/flow

# picture of the drawn array for the docs
picture: doc/gc_array_layout.png

doc/gc_array_layout.png: layout/gc_array.py
	$(PYTHON) layout/gc_array.py build/layout/gc_array.gds --png $@

# whole macro at the typical corner
macro: deps rtl layout
	signoff sim signoff/meetmargin.toml macro --corner tt

# measurement tests and the array's configuration while the flow runs, then the macro's
# Only the macro configuration reads the routed gc_ctrl, and the flow keeps to one core.
test: deps rtl layout
	@mkdir -p build; \
	$(MAKE) --no-print-directory flow > build/flow.out 2>&1 & flow=$$!; \
	status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	if [ $$status -eq 0 ]; then \
	  for config in $(filter-out $(MACRO_CONFIG),$(CONFIGS)); do signoff run $$config || { status=1; break; }; done; \
	fi; \
	wait $$flow || { echo "make: the flow failed" >&2; status=1; }; \
	cat build/flow.out; \
	[ $$status -eq 0 ] || exit 1; \
	signoff run $(MACRO_CONFIG)

# shortest benches at the crossings of the corners, outside CI
crossings: deps rtl layout
	$(PYTHON) scripts/crossings.py

readme: deps
	$(PYTHON) scripts/readme_table.py

# datasheet figures, area and plots from the last signoff runs in build/signoff
datasheet: deps layout flow
	$(PYTHON) scripts/datasheet.py
	$(PYTHON) scripts/area.py
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build
