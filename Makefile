PARAMS := $(sort $(wildcard params/*.tcl))
CELLS := $(basename $(notdir $(PARAMS)))
TCLSH ?= tclsh
SIGNOFF ?= signoff

.PHONY: all views extract kit-cells update-views test signoff check sensor-margin spread-study clean

all: views extract

views:
	$(TCLSH) generator/flare.tcl $(PARAMS)

extract: views
	$(SIGNOFF) extract signoff/flare.toml $(CELLS)

# the kit's reference cells, extracted as the sensors are
kit-cells:
	$(SIGNOFF) extract signoff/flare.toml sg13g2_inv_1 sg13g2_dfrbp_1

# copies the built views over the committed ones after a change to the generator
update-views: views
	cp build/xschem/*.sch build/xschem/*.sym xschem/
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/

test: kit-cells
	$(TCLSH) tests/all.tcl

signoff: views
	$(SIGNOFF) run signoff/flare.toml

check: test signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

sensor-margin: extract kit-cells
	$(TCLSH) studies/sensor_margin.tcl

# mismatch spread over the s1 size points, outside CI
spread-study:
	$(TCLSH) studies/spread.tcl studies/spread_points.tcl

clean:
	rm -rf build
