PARAMS := $(sort $(wildcard params/*.tcl))
CELLS := $(basename $(notdir $(PARAMS)))
SENSORS := $(filter flare_sensor_%,$(CELLS))

# the double-height cells of the hardened family, and their abutment arrays
HARDENED_CELLS := $(basename $(notdir $(shell grep -l '^family *hardened$$' $(PARAMS))))
PYTHON_EXE ?= python3
export PYTHON_EXE

# hardened study circuits, schematics only until the study settles them
HARDENED := $(sort $(wildcard params/hardened/*.tcl))
TCLSH ?= tclsh
SIGNOFF ?= signoff

# the Verilog delays come from the committed typical Liberty
LIBERTY := lib/flare_typ_1p20V_25C.lib

# the tamper monitor through the flow
FLOW = $(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/build/block
BLOCK_RESULTS := build/block/results/ihp-sg13g2/tamper_monitor/base
BLOCK_LOGS := build/block/logs/ihp-sg13g2/tamper_monitor/base
KIT_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef
COVERAGE_MAX := $(shell sed -n 's/^export COVERAGE_MAX_UM *= *//p' block/config.mk)
STAGE = /usr/bin/time -f 'make: $@ took %e s'
ELAPSED := Elapsed time: %E[h:]min:sec. CPU time: user %U sys %S (%P). Peak memory: %MKB.

.PHONY: all views extract characterise kit-cells update-views arrays wells arrays-drc block block-report test signoff check sensor-margin spread-study kit-comparison hardened-study clean

all: views extract characterise

views:
	$(STAGE) $(TCLSH) generator/flare.tcl --liberty $(LIBERTY) $(PARAMS) $(HARDENED)

extract: views
	$(STAGE) $(SIGNOFF) extract signoff/flare.toml $(CELLS)

characterise: extract
	$(STAGE) $(TCLSH) characterise/characterise.tcl $(SENSORS) $(HARDENED_CELLS)

arrays: views
	rm -rf build/arrays
	$(foreach cell,$(HARDENED_CELLS),$(PYTHON_EXE) generator/arrays.py --cell $(cell) --gds build/gds/$(cell).gds \
		--sensors build/gds --out build/arrays > /dev/null && ) true

# the written well rules, which the kit's deck cannot judge across a transistor
wells: arrays
	$(STAGE) $(TCLSH) checks/wells.tcl $(foreach cell,$(HARDENED_CELLS),build/gds/$(cell).gds) build/arrays/*.gds

# the kit's deck on the arrays
arrays-drc: arrays
	$(STAGE) $(SIGNOFF) run signoff/arrays.toml --only drc

# the kit's reference cells, extracted as the sensors are
kit-cells:
	$(STAGE) $(SIGNOFF) extract signoff/flare.toml sg13g2_inv_1 sg13g2_dfrbp_1 sg13g2_dlhr_1 sg13g2_sdfrbp_2

# copies the built views over the committed ones after a change to the generator
update-views: characterise
	cp build/lib/*.lib lib/
	$(TCLSH) generator/flare.tcl --liberty $(LIBERTY) $(PARAMS) $(HARDENED)
	cp build/xschem/*.sch build/xschem/*.sym xschem/
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/

# The flow's log goes to a file, and its tail is shown when a step fails. The
# written well rules are checked on the routed GDS, where the latches meet the
# kit's rows and the sensors.
block: views
	@test -n "$(FLOW_HOME)" || { echo "block: FLOW_HOME must name the flow" >&2; exit 1; }
	rm -rf build/block
	mkdir -p $(BLOCK_LOGS)
	{ echo "commit = $$(git rev-parse --short HEAD 2>/dev/null || echo none)"; \
		test -z "$$(git status --porcelain --untracked-files=no 2>/dev/null)" || echo "changes = uncommitted"; \
		echo "cores = $$(nproc)"; } > build/block/build.txt
	/usr/bin/time -f '$(ELAPSED)' -o $(BLOCK_LOGS)/1_0_block_synth.time \
		$(FLOW) run-yosys RUN_YOSYS_ARGS="-c $(CURDIR)/block/synth.tcl" > $(BLOCK_LOGS)/1_0_block_synth.log 2>&1 \
		|| { tail -n 40 $(BLOCK_LOGS)/1_0_block_synth.log; exit 1; }
	cat $(BLOCK_LOGS)/1_0_block_synth.time >> $(BLOCK_LOGS)/1_0_block_synth.log
	/usr/bin/time -f 'make: block flow took %e s' -o build/block/flow.time \
		$(FLOW) > build/block/flow.log 2>&1 || { tail -n 60 build/block/flow.log; exit 1; }
	cat build/block/flow.time
	$(TCLSH) block/coverage.tcl --def $(BLOCK_RESULTS)/6_final.def --max $(COVERAGE_MAX) \
		--lef $(KIT_LEF)/sg13g2_tech.lef --lef $(KIT_LEF)/sg13g2_stdcell.lef \
		$(foreach cell,$(CELLS),--lef lef/$(cell).lef) > build/block/coverage.txt
	cat build/block/coverage.txt
	$(PYTHON_EXE) checks/well_spacing.py $(BLOCK_RESULTS)/6_final.gds --cell tamper_monitor --joined VDD,VSS \
		> build/block/wells.txt || { cat build/block/wells.txt; exit 1; }
	cat build/block/wells.txt

# the block's figures from the last make block, which must have been built from a commit
block-report:
	$(TCLSH) block/report.tcl --work build/block --output reports/block.md

test: extract kit-cells block
	$(STAGE) $(TCLSH) tests/all.tcl

signoff: characterise kit-cells block
	$(STAGE) $(SIGNOFF) run signoff/flare.toml

check: test wells arrays-drc signoff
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
