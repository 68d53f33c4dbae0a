PARAMS := $(sort $(wildcard params/*.tcl))
CELLS := $(basename $(notdir $(PARAMS)))

# hardened study circuits, schematics only until the study settles them
HARDENED := $(sort $(wildcard params/hardened/*.tcl))
TCLSH ?= tclsh
SIGNOFF ?= signoff

# the Verilog delays come from the committed typical Liberty
LIBERTY := lib/flare_typ_1p20V_25C.lib

.PHONY: all views extract characterise kit-cells update-views test signoff check sensor-margin spread-study kit-comparison hardened-study clean

all: views extract characterise

views:
	$(TCLSH) generator/flare.tcl --liberty $(LIBERTY) $(PARAMS) $(HARDENED)

extract: views
	$(SIGNOFF) extract signoff/flare.toml $(CELLS)

characterise: extract
	$(TCLSH) characterise/characterise.tcl $(CELLS)

# the kit's reference cells, extracted as the sensors are
kit-cells:
	$(SIGNOFF) extract signoff/flare.toml sg13g2_inv_1 sg13g2_dfrbp_1

# copies the built views over the committed ones after a change to the generator
update-views: characterise
	cp build/lib/*.lib lib/
	$(TCLSH) generator/flare.tcl --liberty $(LIBERTY) $(PARAMS) $(HARDENED)
	cp build/xschem/*.sch build/xschem/*.sym xschem/
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/

test: extract kit-cells
	$(TCLSH) tests/all.tcl

signoff: characterise
	$(SIGNOFF) run signoff/flare.toml

check: test signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

sensor-margin: extract kit-cells
	$(TCLSH) studies/sensor_margin.tcl

# mismatch spread over the s1 size points, outside CI
spread-study:
	$(TCLSH) studies/spread.tcl studies/spread_points.tcl

# the sensors beside the kit cells, from the typical Liberty files
kit-comparison:
	$(TCLSH) studies/kit_comparison.tcl

# both hardened variants on their schematics against the kit, outside CI
hardened-study:
	$(TCLSH) studies/hardened_stage.tcl

clean:
	rm -rf build
