Tamper monitor block
====================

``block/`` holds ``tamper_monitor``, a block for OpenROAD-flow-scripts on the ``ihp-sg13g2`` platform that spreads the sensor cells on a grid through the rows among a boot controller in kit cells, and holds its alarm in three ``flare_alarm_1`` latches. It proves that the cells place, route, pass DRC and LVS in a real block, and that the boot self-test finds a dead sensor. ``make block`` builds it from source into ``build/block/``, and ``make check`` builds it before the sign-off, whose routed check runs DRC and LVS on its GDS.

Design
------

Sixteen sensors stand on a grid of four rows and four columns, with the classes in turn (six ``flare_sensor_s1``, five ``flare_sensor_s2`` and five ``flare_sensor_s3``). Every ``FLAG`` feeds an OR tree of kit cells, whose output reaches the controller through two synchronising registers and drives ``SET`` of the three alarm latches. One ``CLR_N`` net clears every sensor and every alarm latch, and each sensor has a ``TEST`` net of its own.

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
     - low from reset until the monitor is armed, and once armed low while two or more alarm latches are set, as all three are for good after any flag
   * - ``armed``
     - output
     - high once the boot has passed and the arming clear has ended
   * - ``fault``
     - output
     - high when the boot has found a sensor that failed its test
   * - ``failed_group[4:0]``
     - output
     - the sensor that failed, or 16 when a flag did not clear after the first clear

The controller (``block/src/boot_controller.v``) runs the boot sequence of the alarm path: a clear, a check that the OR tree is low, then for each sensor a ``TEST`` pulse, a check that the OR tree is high, a clear and a check that it is low again, and last the clear that arms the monitor. A self-test group is one sensor, because the controller sees only the OR of the flags and a live sensor would hide a dead one in its group. ``TEST`` and ``CLR_N`` are each held low for two cycles, and each check waits four cycles, so ``CLR_N`` rises 60 ns after ``TEST`` falls, longer than the largest removal in the Liberty.

Alarm register
--------------

The alarm is held in three alarm branches, each one ``flare_alarm_1`` (``branch[0].latch`` to ``branch[2].latch`` in ``block/src/tamper_monitor.v``), instantiated by name as the sensors are. A set-dominant latch that powers up set is what the alarm path needs, so the latches are wired as the alarm path places them (Alarm path, Design), with kit cells in place of the hardened cells that do not exist yet:

.. list-table::
   :header-rows: 1
   :widths: 16 30 54

   * - Pin
     - Net
     - Driven by
   * - ``SET``
     - ``any_flag``, shared
     - the OR tree of the flags
   * - ``CLR_N``
     - ``clear_n``, shared
     - the controller's clear register, which also clears the sensors, until each latch has its own ``flare_clear_1``
   * - ``Q``
     - ``alarm[0]`` to ``alarm[2]``
     - each latch, into a majority of kit cells that holds the place of ``flare_voter_1``

A flag sets all three latches at once and holds them, because the flag itself stays high until the next clear. Every clear of the boot also clears the latches, so the latches alone cannot hold the alarm through the self-test. ``alarm_n`` is therefore the vote gated by the controller's armed state: low until the monitor is armed, then low while two or more latches are set. A clear that starts while a flag is high leaves the latches set until the flag has cleared, because ``SET`` dominates, and then clears them. The arming clear therefore leaves the latches cleared, and a flag raised while the controller waits to arm sets them again. One latch upset after arming is outvoted, and two assert the alarm.

Flow
----

The sensors and the alarm latch enter the flow through the platform's variables: ``ADDITIONAL_LEFS`` takes the committed LEF, ``ADDITIONAL_GDS`` the GDS that the generator has just built, and ``ADDITIONAL_TYP_LIBS`` and ``ADDITIONAL_SLOW_LIBS`` the committed typical and slow Liberty, which the platform adds to its own lists. The flow cannot synthesise the block before the latch has a cell in that Liberty. The cold corner has no counterpart among the platform's corners. The die is 158.40 um by 128.52 um, and the core is exactly the sensor grid.

``block/place.tcl`` runs after the floorplan (``POST_FLOORPLAN_TCL``) and fixes the sensors and then the alarm latches before global placement. ``block/place_sensors.tcl`` fixes each sensor. It reads the pitch (``SENSOR_PITCH``, 30.72 um by 22.68 um) and the grid (``SENSOR_GRID``) from ``block/config.mk``, places each sensor at the middle of its grid cell on a whole site, and puts alternate grid rows on rows of either orientation, so that every class is placed both as R0 and as MX. A pitch that is no whole number of sites and rows, a grid that does not fit the core, and a sensor whose name gives no grid place stop the flow.

``block/place_alarms.tcl`` then fixes each alarm latch at the lower left corner that ``ALARM_PLACES`` of ``block/config.mk`` gives for its branch. The latch has ``VDD`` at its lower and upper edges and ``VSS`` in its middle, and its lower half has no NWell of its own at its lower edge (Hardened cells, Form). It is therefore placed R0 with its lower half on a flipped (MX) row and its upper half on the normal row above. The script takes the rails of each row orientation from the one-row cells of the row's site, the kit's and the sensors, which must all agree, compares them with the latch's own rails as placed, and stops the flow unless the latch's lower edge lies on a ``VDD`` line and every rail of the latch lies on a line of its own supply. A place that is no row's lower edge or no whole site, a latch that reaches out of the core or has no row above it, a latch over a fixed sensor or another latch, and a count of places other than the count of latches also stop it.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Branch
     - Place (um)
     - Rows
     - Where in the core
   * - ``branch[0]``
     - 20.16, 37.80
     - ``ROW_5`` (MX), ``ROW_6``
     - lower left
   * - ``branch[1]``
     - 90.72, 68.04
     - ``ROW_13`` (MX), ``ROW_14``
     - middle right
   * - ``branch[2]``
     - 20.16, 98.28
     - ``ROW_21`` (MX), ``ROW_22``
     - upper left

Each place lies on rows free of sensors. The places differ by whole periods of the routing tracks, 3.36 um in x and 30.24 um in y, so the router works out the pin access of one latch for all three, and they lie at an offset from the tracks where that access is short. At other offsets it took several minutes for each of the two routing stages, in runs that are not kept. The distance that the branches must keep apart is not stated yet.

``block/dont_touch.tcl`` runs before the floorplan's own repair steps (``PRE_FLOORPLAN_TCL``) and marks every net on a pin of a latch as don't-touch in the database, which every resizer step of the flow reads, so no buffer is put on ``any_flag``, ``clear_n`` or ``alarm[0]`` to ``alarm[2]``. The flow has no variable of its own for this. A netlist with another count of latches than ``ALARM_PLACES`` gives stops the flow.

The latch's LEF lists its Via1 cuts as obstructions, and the Metal1 pad of each of its pins holds the cut to the pin's Metal2, so the router reaches the pins on their Metal2.

Two steps of the flow differ from the platform's defaults, and ``block/config.mk`` states why:

- The flow's synthesis reads every Liberty file as a white box and refuses a latch group with only a preset and a clear, which is how the sensors and the alarm latch are stated. ``block/synth.tcl`` therefore synthesises the block with the same Yosys passes, reading the Liberty files with ``-ignore_miss_data_latch``, checks that every sensor class and every alarm latch is present, and hands the netlist to the flow through ``SYNTH_NETLIST_FILES``.
- OpenSTA's power analysis crashes on the same latch group, so the flow's metric reports and its static IR drop are left out. ``signoff/pending`` lists this under ``block:flow_power``.

Coverage
--------

``block/coverage.tcl`` reads the final DEF and the LEF files and prints the block's figures as ``name = value`` lines. Coverage is the largest distance, over every placed CORE cell that is not a sensor, from the cell's centre to the centre of the nearest sensor. Fill and decap cells (``CORE SPACER``) are left out. ``make block`` fails when the coverage exceeds ``COVERAGE_MAX_UM`` of ``block/config.mk``, 21.0 um, which is half the diagonal of a grid cell widened by the sensor's offset from the centre of its cell. The tool also gives the die size, the core area, the utilisation of CORE cells with the sensors, each sensor's orientation and what abuts each of its sides.

``make block-report`` writes ``reports/block.md`` from the last ``make block``: the figures, each flow stage's time from the flow's logs, and the orientations the block exercised. ``make block`` records the commit it was built from and the core count in ``build/block/build.txt``, and the report refuses a build made from a tree with uncommitted changes, so it always names the commit of the build.

Well-spacing check
------------------

A kit cell placed beside a hardened cell is judged by the written well rules first on the routed block. ``make block`` therefore runs ``checks/well_spacing.py`` (Hardened cells, Well-spacing check) on ``6_final.gds`` after the flow, with ``VDD`` and ``VSS`` joined as the level above joins them, and writes its lines to ``build/block/wells.txt``. A rule under its value, a merged or floating well, or a check that cannot run stops ``make block``, and so ``make check``.

Verification
------------

``block/testbench/tamper_monitor_tb.v`` runs the boot with the Verilog models of the sensors and the alarm latch in five cases: a live field arms, a dead sensor (whose ``TEST`` never reaches its flag) stops the boot at its own group, a flag that never clears stops it at the first check, a hit after arming asserts ``alarm_n`` and holds it, and an upset sets the alarm latches that ``+latches`` names after arming. ``tests/block.test`` runs the cases on the RTL and again on the routed netlist with the kit's Verilog models, whose timing checks are dropped because iverilog cannot read them. Each single latch upset must be outvoted and each pair must assert ``alarm_n``. The routed netlist must also hold all sixteen sensors and three alarm latches, and in the final database every net on a latch pin must keep its name from synthesis and be marked don't-touch.

The same file runs the placement scripts on the block's saved floorplan. Two sensor places are checked against positions worked out from the pitch, and a pitch off the site grid, a pitch under two rows, a grid wider than the core and a grid with too few or too many places each stop ``block/place_sensors.tcl``. The latches must land at their places on ``ROW_5``, ``ROW_13`` and ``ROW_21``, and latches flush with either side of the core fit. A latch one site past either side, on a normal row, on the top row, between row edges, off the site grid, over a row of sensors or on another latch, too few or too many places, and a garbled place each stop ``block/place_alarms.tcl``. ``block/dont_touch.tcl`` must mark the five nets of the latches on the synthesised netlist, and stop when the count of places differs. ``tests/coverage.test`` checks the coverage tool on small placements worked out in advance, and on each input it must refuse.

What the block does not hold yet is listed in ``signoff/pending``: the clear cell of each alarm branch, the voter and the ``ALARM_N`` qualifier, the branches' spacing and repair, the triplicated armed state, and the blind window.
