PARAMS := $(sort $(wildcard params/*.tcl))
CELLS := $(basename $(notdir $(PARAMS)))
TCLSH ?= tclsh
SIGNOFF ?= signoff

.PHONY: all views extract update-views test signoff check clean

all: views extract

views:
	$(TCLSH) generator/flare.tcl $(PARAMS)

extract: views
	$(SIGNOFF) extract signoff/flare.toml $(CELLS)

# copies the built views over the committed ones after a change to the generator
update-views: views
	cp build/xschem/*.sch build/xschem/*.sym xschem/
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/

test:
	$(TCLSH) tests/all.tcl

signoff: views
	$(SIGNOFF) run signoff/flare.toml

check: test signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
