export DESIGN_NAME = tamper_monitor
export DESIGN_NICKNAME = tamper_monitor
export PLATFORM = ihp-sg13g2

BLOCK_HOME := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
FLARE_HOME := $(patsubst %/,%,$(dir $(BLOCK_HOME)))
export BLOCK_HOME

export VERILOG_FILES = $(BLOCK_HOME)/src/boot_controller.v $(BLOCK_HOME)/src/tamper_monitor.v
export SDC_FILE = $(BLOCK_HOME)/constraint.sdc

# synthesised by block/synth.tcl through the flow's run-yosys target
export BLOCK_NETLIST = $(WORK_HOME)/$(DESIGN_NAME)_synth.v
export SYNTH_NETLIST_FILES = $(BLOCK_NETLIST)

# the sensors and the alarm latch: committed LEF and Liberty, GDS as built
FLARE_CELLS = flare_sensor_s1 flare_sensor_s2 flare_sensor_s3 flare_alarm_1
export ADDITIONAL_LEFS = $(foreach cell,$(FLARE_CELLS),$(FLARE_HOME)/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(FLARE_CELLS),$(FLARE_HOME)/build/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS = $(FLARE_HOME)/lib/flare_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(FLARE_HOME)/lib/flare_slow_1p08V_125C.lib

# sensor grid: pitch in um along x and y, columns and rows as in the RTL
export SENSOR_PITCH = 30.72 22.68
export SENSOR_GRID = 4 4

# Lower left corner in um of each alarm latch, branch by branch, on flipped rows
# free of sensors. The places differ by whole periods of the routing tracks
# (3.36 um in x, 30.24 um in y), so the router works out the pin access of one
# latch only, and they lie at an offset from the tracks where that takes under a
# minute; at other offsets it took up to five.
export ALARM_PLACES = 20.16 37.80 90.72 68.04 20.16 98.28

export PRE_FLOORPLAN_TCL = $(BLOCK_HOME)/dont_touch.tcl
export POST_FLOORPLAN_TCL = $(BLOCK_HOME)/place.tcl

# core of exactly the grid, inside the platform's ring margin
export DIE_AREA = 0 0 158.40 128.52
export CORE_AREA = 17.76 18.90 140.64 109.62

export PLACE_DENSITY = 0.60

# OpenSTA's power analysis crashes (signal 11 in Power::evalActivity) on a latch
# group with only a preset and a clear, so the flow's metric reports and the
# static IR drop, which both call it, are left out and the block's figures are
# read from its database.
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# Largest distance from a placed cell to the nearest sensor: half the diagonal of
# a grid cell (19.1 um) widened by a sensor's offset from its cell's centre, one
# site across and half a row up or down.
export COVERAGE_MAX_UM = 21.0
