Tamper monitor block
====================

``block/`` holds ``tamper_monitor``, a block for OpenROAD-flow-scripts on the ``ihp-sg13g2`` platform that spreads the sensor cells on a grid through the rows among a boot controller in kit cells. It proves that the cells place, route, pass DRC and LVS in a real block, and that the boot self-test finds a dead sensor. ``make block`` builds it from source into ``build/block/``, and ``make check`` builds it before the sign-off, whose routed check runs DRC and LVS on its GDS.

Design
------

Sixteen sensors stand on a grid of four rows and four columns, with the classes in turn (six ``flare_sensor_s1``, five ``flare_sensor_s2`` and five ``flare_sensor_s3``). Every ``FLAG`` feeds an OR tree of kit cells, whose output reaches the controller through two synchronising registers. One ``CLR_N`` net clears every sensor, and each sensor has a ``TEST`` net of its own.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - ``clk``
     - input
     - controller clock, 10 ns period in ``block/constraint.sdc``
   * - ``rst_n``
     - input
     - asynchronous reset, low active; the boot starts when it rises
   * - ``alarm_n``
     - output
     - low from reset until the monitor is armed, and low for good after any flag once armed
   * - ``armed``
     - output
     - high once the boot has passed and the arming clear has ended
   * - ``fault``
     - output
     - high when the boot has found a sensor that failed its test
   * - ``failed_group[4:0]``
     - output
     - the sensor that failed, or 16 when a flag did not clear after the first clear

The controller (``block/src/boot_controller.v``) runs the boot sequence of the alarm path: a clear, a check that the OR tree is low, then for each sensor a ``TEST`` pulse, a check that the OR tree is high, a clear and a check that it is low again, and last the clear that arms the monitor. A self-test group is one sensor, because the controller sees only the OR of the flags and a live sensor would hide a dead one in its group. ``TEST`` and ``CLR_N`` are each held low for two cycles, and each check waits four cycles, so ``CLR_N`` rises 60 ns after ``TEST`` falls, longer than the largest removal in the Liberty. Until the hardened cells exist, the alarm is held in one kit register, which reset sets.

Flow
----

The sensors enter the flow through the platform's variables: ``ADDITIONAL_LEFS`` takes the committed LEF, ``ADDITIONAL_GDS`` the GDS that the generator has just built, and ``ADDITIONAL_TYP_LIBS`` and ``ADDITIONAL_SLOW_LIBS`` the committed typical and slow Liberty, which the platform adds to its own lists. The cold corner has no counterpart among the platform's corners. The die is 158.40 um by 128.52 um, and the core is exactly the sensor grid.

``block/place_sensors.tcl`` runs after the floorplan (``POST_FLOORPLAN_TCL``) and fixes each sensor before global placement. It reads the pitch (``SENSOR_PITCH``, 30.72 um by 22.68 um) and the grid (``SENSOR_GRID``) from ``block/config.mk``, places each sensor at the middle of its grid cell on a whole site, and puts alternate grid rows on rows of either orientation, so that every class is placed both as R0 and as MX. A pitch that is no whole number of sites and rows, a grid that does not fit the core, and a sensor whose name gives no grid place stop the flow.

Two steps of the flow differ from the platform's defaults, and ``block/config.mk`` states why:

- The flow's synthesis reads every Liberty file as a white box and refuses a latch group with only a preset and a clear, which is how the sensors are stated. ``block/synth.tcl`` therefore synthesises the block with the same Yosys passes, reading the Liberty files with ``-ignore_miss_data_latch``, checks that every sensor class is present, and hands the netlist to the flow through ``SYNTH_NETLIST_FILES``.
- OpenSTA's power analysis crashes on the same latch group, so the flow's metric reports and its static IR drop are left out. ``signoff/pending`` lists this under ``block:flow_power``.

Coverage
--------

``block/coverage.tcl`` reads the final DEF and the LEF files and prints the block's figures as ``name = value`` lines. Coverage is the largest distance, over every placed CORE cell that is not a sensor, from the cell's centre to the centre of the nearest sensor. Fill and decap cells (``CORE SPACER``) are left out. ``make block`` fails when the coverage exceeds ``COVERAGE_MAX_UM`` of ``block/config.mk``, 21.0 um, which is half the diagonal of a grid cell widened by the sensor's offset from the centre of its cell. The tool also gives the die size, the core area, the utilisation of CORE cells with the sensors, each sensor's orientation and what abuts each of its sides.

``make block-report`` writes ``reports/block.md`` from the last ``make block``: the figures, each flow stage's time from the flow's logs, and the orientations the block exercised. ``make block`` records the commit it was built from and the core count in ``build/block/build.txt``, and the report refuses a build made from a tree with uncommitted changes, so it always names the commit of the build.

Verification
------------

``block/testbench/tamper_monitor_tb.v`` runs the boot with the sensors' Verilog models in four cases: a live field arms, a dead sensor (whose ``TEST`` never reaches its flag) stops the boot at its own group, a flag that never clears stops it at the first check, and a hit after arming asserts ``alarm_n`` and holds it. ``tests/block.test`` runs the four cases on the RTL and again on the routed netlist with the kit's Verilog models, whose timing checks are dropped because iverilog cannot read them. The routed netlist must also hold all sixteen sensors. The same file runs ``block/place_sensors.tcl`` on the block's saved floorplan, where two sensor places are checked against positions worked out from the pitch, and a pitch off the site grid, a pitch under two rows, a grid wider than the core and a grid with too few or too many places each stop it. ``tests/coverage.test`` checks the coverage tool on small placements worked out in advance, and on each input it must refuse.

What the block does not hold yet is listed in ``signoff/pending``: the three hardened alarm branches with their clear cells, the voter and the ``ALARM_N`` qualifier, their spacing and repair, the triplicated armed state, and the blind window.
