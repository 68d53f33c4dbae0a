Characterisation
================

``characterise/characterise.tcl`` writes the Liberty view of every cell at each corner of the specification. It simulates the netlist that ``signoff extract`` writes to ``build/extracted/``, with the kit's ngspice models for the corner's process, at the corner's supply and temperature. The corners and the Liberty file names come from the ``[[corner]]`` tables of ``signoff/flare.limits.toml``, and the cell area from its LEF ``SIZE``. ``make characterise`` writes ``build/lib/``, and ``make update-views`` copies it to ``lib/`` and rebuilds the Verilog from it.

Running
-------

Every measurement is one ngspice deck with one transient. The decks run one ngspice thread each, as many at once as the machine has cores, and each worker has its own folder under ``build/characterise/`` with its own ``.spiceinit``. ngspice runs with ``PDK=ihp-sg13g2``. Each transient is bounded by a count of accepted points, and the run by a count of transients (4,000 by default, ``--budget``). The whole library of three cells at three corners took 2,097 transients in the CI run of commit 6cac247, as ``make characterise`` printed it.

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
     - the slew of ``TEST``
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

Verilog
-------

The generator writes each model's ``specify`` block from the typical Liberty. Path delays take the entry at input slew 0.0966 ns and load 0.0234 pF, and the ``$width`` and ``$removal`` checks the entry at slew 0.0186 ns. A cell that the Liberty does not hold yet gets no ``specify`` block, and the generator prints a note. The models state that the flag powers up set.

Checks
------

signoff's ``logic``, ``liberty`` and ``arcs`` checks simulate the cells again against these views, and ``rebuilt`` compares the committed Liberty with the one just built within 1 %. The sensor needs more time between input vectors than signoff derives from the Liberty, so ``signoff/flare.toml`` sets ``step_ns`` longer than the largest removal, and ``tests/liberty_check.test`` fails when it is not.

signoff's ``arcs`` check prints the energies and the removal as not simulated for these cells. ``tests/liberty_check.test`` simulates them a second time on the extracted netlists against the committed typical Liberty:

* One cycle of clear, ``TEST`` pulse and ``CLR_N`` pulse at 23.4 fF, less the static current and one charge of the load, must match the sum of the four energy entries within 10 % for ``flare_sensor_s1`` and ``flare_sensor_s3``.
* ``flare_sensor_s1`` must end clear with its stated ``CLR_N`` width ending at the stated removal, and set when the pulse ends 30 % sooner.
* ``flare_sensor_s1`` must end clear with ``CLR_N`` held low and released at the stated removal.

The ``[[fault]]`` ``dropped_load_energy`` plants a characteriser that keeps the load's CV² in the rising arc's energy, and ``tests/characterise.test`` must fail on it.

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

Limits
------

* At the slowest ``TEST`` slews the least pulse is shorter than at the fast ones, and at 2.5074 ns it is the search's low end, because the first stage switches well below half swing while the edge passes through it.
* A delay from ``TEST`` can fall at the slowest slew for the same reason.
* The energy of a cell with a large static current, such as ``flare_sensor_s1``, rests on the static current taken before and after each window. In a run outside CI, a 12 ns window in place of 20 ns moved some small entries at the slow and cold corners by up to 25 %, so the windows are kept at 20 ns.
