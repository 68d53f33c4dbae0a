Characterisation
================

``characterise/characterise.tcl`` writes the Liberty view of every cell at each corner of the specification. It simulates the netlist that ``signoff extract`` writes to ``build/extracted/``, with the kit's ngspice models for the corner's process, at the corner's supply and temperature. The corners and the Liberty file names come from the ``[[corner]]`` tables of ``signoff/flare.limits.toml``, and the cell area from its LEF ``SIZE``. ``make characterise`` writes ``build/lib/``, and ``make update-views`` copies it to ``lib/`` and rebuilds the Verilog from it.

Running
-------

Every measurement is one ngspice deck with one transient. The decks run one ngspice thread each, as many at once as the machine has cores, and each worker has its own folder under ``build/characterise/`` with its own ``.spiceinit``. ngspice runs with ``PDK=ihp-sg13g2``. Each transient is bounded by a count of accepted points, and the run by a count of transients (4,000 by default, ``--budget``). The whole library of three sensors and the alarm latch at three corners took 2,802 transients, as ``make characterise`` printed it at commit c92b998.

A deck that crashes, a measure that fails, a transient that stops short or crawls, an output that has not settled at the end of its window, and a final level between 10 % and 90 % of the supply each stop the run with the deck's name. No deck starts after a failure, and the Liberty files are written to a scratch folder and moved into place only when every cell at every corner is complete.

Conventions
-----------

The thresholds are those of the kit's library: delay from 50 % of the input to 50 % of the output, slew from 20 % to 80 %. An input edge is a straight ramp whose 20 % to 80 % time is the slew, so the full ramp is the slew divided by 0.6. The load is a capacitor from the output to ground. Edges that only put the cell into a state use the grid's first slew.

.. list-table::
   :header-rows: 1

   * - Table
     - Index
     - Points
   * - delay, slew, arc energy
     - input slew by load
     - 0.0186 to 2.5074 ns by 0.001 to 0.3 pF, the kit's 7 by 7 grid
   * - input pin energy
     - input slew
     - the same 7 slews
   * - pulse width
     - the pin's own slew
     - 0.0186, 0.51636, 1.263 and 2.5074 ns
   * - removal
     - the slew of ``TEST``, or of ``SET`` for the alarm latch
     - the same 4 slews

The characteriser refuses a grid point outside the kit's range. ``max_capacitance`` and ``max_transition`` are the grid's largest load and slew.

Sensor measurements
-------------------

The sensor's Liberty is a latch with ``preset : "TEST"`` and ``clear : "!CLR_N"``, and ``clear_preset_var1 : L`` because clear dominates. ``FLAG`` has a ``preset`` arc from ``TEST`` (rising) and a ``clear`` arc from ``CLR_N`` (falling). The cells are marked ``dont_use`` so that synthesis never takes one as a latch.

.. list-table::
   :header-rows: 1

   * - Figure
     - Deck
   * - ``TEST`` to ``FLAG``
     - The flag is cleared, ``TEST`` rises at the table's slew, and after 20 ns ``TEST`` falls again.
   * - ``CLR_N`` to ``FLAG``
     - The flag is set by a ``TEST`` pulse, ``CLR_N`` falls 20 ns later at the table's slew, and rises again after 20 ns.
   * - internal energy
     - From the same decks. The supply's energy over the 20 ns after an edge, less the static current times the window. The static current is the mean of the supply current over the 1 ns before the edge and before the window ends. The rising arc also leaves out the load's CV².
   * - input pin energy
     - From the same decks at the smallest load: ``TEST`` falling and ``CLR_N`` rising, which leave ``FLAG`` as it is.
   * - pin capacitance
     - The charge into the pin over each 20 ns window, divided by the supply, at slew 0.0966 ns and 1 fF. Rise and fall are stated apart.
   * - leakage
     - Five states of ``TEST``, ``CLR_N`` and ``FLAG``, each held for 500 ns with gmin at 1e-15, and the power of every source averaged over the last 100 ns.
   * - ``TEST`` pulse width
     - From a cleared flag, the least high pulse that sets it.
   * - ``CLR_N`` pulse width
     - From a set flag, 20 ns after ``TEST`` fell, the least low pulse that clears it.
   * - removal
     - The flag is set, ``TEST`` falls at the table's slew, and a ``CLR_N`` pulse of the stated least width ends the given time after ``TEST``'s half swing. The removal is the least time after which the flag stays clear.

A pulse width is the time between its half-swing crossings. A pulse narrower than its edges is drawn as a triangle that peaks above half swing. Each constraint is bisected on a log scale, from 5 ps to 10 ns (40 ns for the removal), until the bracket is within 2 %, and the Liberty states the least working value times 1.05. A low end that already works is stated as it is.

The removal is taken with a short ``CLR_N`` pulse because a barely cleared latch is the one that the string's slow recovery can set again. Measured with ``CLR_N`` held low while ``TEST`` falls, the removal came out 24 % to 99 % shorter, in a run of the characteriser's previous version outside CI. The ``CLR_N`` pulse width depends on the same recovery: it holds only where the pulse ends at least the removal after ``TEST`` fell.

Alarm latch measurements
------------------------

``characterise/hardened.tcl`` characterises one circuit of the hardened family, the alarm latch ``flare_alarm_1`` (Hardened cells, Alarm latch), and refuses any other by name. The latch's Liberty is a latch with ``preset : "SET"`` and ``clear : "!CLR_N"``. ``SET`` dominates, so ``clear_preset_var1 : H`` and ``clear_preset_var2 : L`` state that ``Q`` is high while both are active. The cell is marked ``dont_use`` as the sensors are.

The extracted netlist holds no junction of the latch's isolated wells, which only the hit and back-generation benches add, so the latch's Liberty leaves out their capacitance. In a run outside CI that added them, its delays, pulse widths and removal were shorter than those of the latch with its wells.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Liberty
   * - ``SET``
     - input
     - preset, ``min_pulse_width`` on its rise
   * - ``CLR_N``
     - input
     - clear when low, ``min_pulse_width`` on its fall, ``removal_falling`` against ``SET``
   * - ``Q``
     - output
     - ``IQ``, a ``preset`` arc from ``SET`` (rising) and a ``clear`` arc from ``CLR_N`` (falling)

The first stage pulls ``store_n`` down on ``SET | store & CLR_N``. While ``SET`` is high a low ``CLR_N`` only opens one branch of the stage's pull-up, and ``store_n`` rises once ``SET`` falls. If ``CLR_N`` rises again before ``store`` has fallen, the ``store & CLR_N`` branch pulls ``store_n`` back down and the latch stays set, although its function says it clears. In a run outside CI on the extracted latch at typ with 18.6 ps edges, ``CLR_N`` released up to 0.30 ns after ``SET`` fell left ``Q`` set, and from 0.40 ns on cleared it. This held alike when ``CLR_N`` fell while ``SET`` was high and when ``CLR_N`` held the latch clear before a ``SET`` pulse inside it, so a ``SET`` released inside a clear that lasts long enough ends clear. ``CLR_N`` released before ``SET``'s half swing (0.1 ns before it at 18.6 ps, and 0.2 ns to 2 ns before it at ``SET`` slews of 516 ps and 2.51 ns) left the latch set at every corner, as its function says. The latch therefore needs a removal of ``CLR_N`` against the fall of ``SET`` and no recovery.

.. list-table::
   :header-rows: 1

   * - Figure
     - Deck
   * - ``SET`` to ``Q``
     - The latch is cleared from the operating point with ``CLR_N`` low, ``CLR_N`` rises, ``SET`` rises at the table's slew, and after 20 ns ``SET`` falls again.
   * - ``CLR_N`` to ``Q``
     - The latch is set from the operating point with ``SET`` high, ``SET`` falls, ``CLR_N`` falls 20 ns later at the table's slew, and rises again after 20 ns.
   * - internal energy, input pin energy, pin capacitance
     - From the same decks, as for the sensor: ``SET`` falling and ``CLR_N`` rising leave ``Q`` as it is.
   * - leakage
     - Five states of ``SET``, ``CLR_N`` and ``Q``, the last with both inputs active. Each starts from its operating point with ``store`` and ``store_n`` set by ``.nodeset``, is held for 100 ns with gmin at 1e-15, and the power of every source is averaged over the last 50 ns.
   * - ``SET`` pulse width
     - From a cleared latch, the least high pulse that sets it.
   * - ``CLR_N`` pulse width
     - From a set latch, 20 ns after ``SET`` fell, the least low pulse that clears it.
   * - removal
     - ``SET`` is high from the start, ``CLR_N`` falls 3 ns later, and ``SET`` falls 3 ns after that at the table's slew. The removal is the least time from ``SET``'s half swing to ``CLR_N``'s that leaves the latch clear.

The searches and the margin are the sensor's, from 5 ps to 10 ns for all three constraints, and none depends on another. The leakage decks start from the operating point because the isolated wells settle slowly after a set or clear. In a run outside CI, the supply current of the latch held set fell from 10 nA at 10 ns after ``SET`` fell to 0.95 nA at 2 us at typ, against 0.88 nA at the operating point, and at cold it was still nearly twice its operating-point value after 2 us.

Verilog
-------

The generator writes each model's ``specify`` block from the typical Liberty. Path delays take the entry at input slew 0.0966 ns and load 0.0234 pF, and the ``$width`` and ``$removal`` checks the entry at slew 0.0186 ns. A cell that the Liberty does not hold yet gets no ``specify`` block, and the generator prints a note. The latch's model checks ``$width`` on the rise of ``SET`` and the fall of ``CLR_N``, and ``$removal`` of the rise of ``CLR_N`` against the fall of ``SET``. The models state that the flag and the alarm latch power up set.

Checks
------

signoff's ``logic``, ``liberty`` and ``arcs`` checks simulate the cells again against these views, and ``rebuilt`` compares the committed Liberty with the one just built within 1 %. The sensor needs more time between input vectors than signoff derives from the Liberty, so ``signoff/flare.toml`` sets ``step_ns`` longer than the largest removal, and ``tests/liberty_check.test`` fails when it is not.

signoff's ``arcs`` check prints the energies and the removal as not simulated for these cells, the alarm latch included. ``tests/liberty_check.test`` simulates them a second time on the extracted netlists against the committed typical Liberty, at the first slew:

* One cycle of clear, ``TEST`` pulse and ``CLR_N`` pulse at 23.4 fF, less the static current and one charge of the load, must match the sum of the four energy entries within 10 % for ``flare_sensor_s1`` and ``flare_sensor_s3``.
* ``flare_sensor_s1`` must end clear with its stated ``CLR_N`` width ending at the stated removal, and set when the pulse ends 30 % sooner.
* ``flare_sensor_s1`` must end clear with ``CLR_N`` held low and released at the stated removal.
* ``flare_alarm_1`` is cleared from the operating point and taken through a ``SET`` pulse and a ``CLR_N`` pulse at 23.4 fF. Each half, less the static current and, for the ``SET`` half, one charge of the load, must match the sum of its arc's entry and its input's pin entry within 10 %. The two halves differ by more than that, so an energy written under the other arc fails too.
* ``flare_alarm_1`` must end clear with ``CLR_N`` released at the stated removal after ``SET`` falls, and set when it is released 30 % sooner. Both orders of the low ``CLR_N`` and the high ``SET`` are run: ``CLR_N`` falling while ``SET`` is high, and a ``SET`` pulse inside a clear.

The ``[[fault]]`` ``dropped_load_energy`` plants a characteriser that keeps the load's CV² in the rising arc's energy, and ``tests/characterise.test`` must fail on it. The latch's characteriser takes the same arithmetic, and ``tests/characterise_alarm.test`` fails on the fault as well.

Results
-------

The figures below are read from the committed Liberty files, which ``make characterise`` wrote for commit 64e17ca. Delays are at input slew 0.0966 ns and load 0.0234 pF, constraints at slew 0.0186 ns, leakage is ``cell_leakage_power``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - ``TEST`` to ``FLAG``
     - ``CLR_N`` to ``FLAG``
     - ``TEST`` width
     - ``CLR_N`` width
     - removal
     - leakage
   * - ``flare_sensor_s1``
     - typ
     - 359 ps
     - 217 ps
     - 37 ps
     - 82 ps
     - 2.58 ns
     - 1.13 uW
   * - ``flare_sensor_s1``
     - slow
     - 585 ps
     - 330 ps
     - 53 ps
     - 122 ps
     - 5.48 ns
     - 440 nW
   * - ``flare_sensor_s1``
     - cold
     - 585 ps
     - 331 ps
     - 54 ps
     - 122 ps
     - 8.81 ns
     - 263 nW
   * - ``flare_sensor_s2``
     - typ
     - 367 ps
     - 217 ps
     - 55 ps
     - 82 ps
     - 1.07 ns
     - 964 pW
   * - ``flare_sensor_s2``
     - slow
     - 597 ps
     - 330 ps
     - 83 ps
     - 124 ps
     - 2.09 ns
     - 773 pW
   * - ``flare_sensor_s2``
     - cold
     - 597 ps
     - 331 ps
     - 84 ps
     - 122 ps
     - 1.50 ns
     - 73 pW
   * - ``flare_sensor_s3``
     - typ
     - 359 ps
     - 217 ps
     - 56 ps
     - 82 ps
     - 241 ps
     - 275 pW
   * - ``flare_sensor_s3``
     - slow
     - 586 ps
     - 330 ps
     - 89 ps
     - 122 ps
     - 461 ps
     - 594 pW
   * - ``flare_sensor_s3``
     - cold
     - 586 ps
     - 331 ps
     - 108 ps
     - 122 ps
     - 387 ps
     - 18 pW

The leakage of ``flare_sensor_s1`` is the static current of its bias branch, so a block's sensor count is sized with it. The removal is the time a boot sequence must wait after its ``TEST`` pulse before it releases the clear. ``reports/kit_comparison.md`` sets these figures beside ``sg13g2_dfrbp_1`` and ``sg13g2_inv_1``.

The alarm latch's figures below were made by ``make characterise`` at commit c92b998. Arcs and pin energies are at input slew 0.0966 ns and load 0.0234 pF, the entry that the Verilog delays take.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``SET`` to ``Q`` delay
     - slew
     - energy
     - ``CLR_N`` to ``Q`` delay
     - slew
     - energy
   * - typ
     - 254 ps
     - 97 ps
     - 88.7 fJ
     - 443 ps
     - 127 ps
     - 120.0 fJ
   * - slow
     - 383 ps
     - 151 ps
     - 70.5 fJ
     - 686 ps
     - 199 ps
     - 95.1 fJ
   * - cold
     - 386 ps
     - 142 ps
     - 69.3 fJ
     - 704 ps
     - 186 ps
     - 92.2 fJ

Pin capacitances are given as rise and fall, constraints at slew 0.0186 ns, and leakage is ``cell_leakage_power``.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``SET`` capacitance
     - ``CLR_N`` capacitance
     - ``SET`` fall energy
     - ``CLR_N`` rise energy
     - ``SET`` width
     - ``CLR_N`` width
     - removal
     - leakage
   * - typ
     - 22.3, 15.5 fF
     - 21.7, 23.4 fF
     - 7.26 fJ
     - -9.48 fJ
     - 162 ps
     - 383 ps
     - 378 ps
     - 1.26 nW
   * - slow
     - 21.6, 15.2 fF
     - 21.0, 22.5 fF
     - 6.11 fJ
     - -7.42 fJ
     - 253 ps
     - 589 ps
     - 581 ps
     - 3.39 nW
   * - cold
     - 21.2, 15.4 fF
     - 20.7, 21.7 fF
     - 5.44 fJ
     - -7.35 fJ
     - 253 ps
     - 616 ps
     - 607 ps
     - 82 pW

Each input drives 9.3 um of gate over the first stage's fingers, and 3.9 fF of its capacitance is the extracted capacitance between the ``SET`` and ``CLR_N`` nets. The rise of ``CLR_N`` returns charge to the supply, so its pin energy is negative, as the sensor's is. The removal grows with the slew of ``SET``, to 0.91 ns at 2.51 ns and typ, because the ``SET`` devices of the pull-down hold ``store_n`` low until ``SET`` is well below half swing. ``reports/kit_comparison.md`` sets the latch beside ``sg13g2_dlhr_1`` and ``sg13g2_dllr_1``.

Limits
------

* At the slowest ``TEST`` slews the least pulse is shorter than at the fast ones, and at 2.5074 ns it is the search's low end, because the first stage switches well below half swing while the edge passes through it.
* A delay from ``TEST`` can fall at the slowest slew for the same reason.
* The latch's ``SET`` to ``Q`` delay is taken with ``CLR_N`` high. With ``CLR_N`` low it differed by at most 2 %, and was 1.6 % longer at the slowest slew and largest load at typ, in a run outside CI.
* The removal deck lets ``CLR_N`` fall 3 ns before ``SET`` does. A shorter overlap was not measured.
* The energy of a cell with a large static current, such as ``flare_sensor_s1``, rests on the static current taken before and after each window. In a run outside CI, a 12 ns window in place of 20 ns moved some small entries at the slow and cold corners by up to 25 %, so the windows are kept at 20 ns.
