Charge-injection bench
======================

``benches/charge_injection.tcl`` finds the critical charge of a cell on its extracted netlist. It runs as a signoff ``command`` bench, once for each corner and mismatch sample, and it is written once for every cell family. ``benches/families.tcl`` describes each family, and ``benches/injection.tcl`` holds the netlist reader, the ngspice runner and the search.

Hit
---

A hit is the double-exponential current ``I(t) = I0 (exp(-t/tf) - exp(-t/tr))``, written for ngspice as ``exp(0 I0 td tr td tf)``. Its charge is ``Q = I0 (tf - tr)``.

.. list-table::
   :header-rows: 1

   * - Shape
     - tr
     - tf
     - Figure
   * - laser
     - 20 ps
     - 400 ps
     - ``qcrit_fc``
   * - ion
     - 5 ps
     - 50 ps
     - ``qcrit_ion_fc``

The back-generation bench uses the laser-mapping paper's long pulses instead: rectangular currents of 10 mA for 600 ps and 900 ps. Each has 10 ps edges and a flat top one edge shorter than its width, so its charge is the current times the width, 6 pC and 9 pC. It flows in the same sense as a hit.

An n diffusion collects by pulling its node towards its body, and a p diffusion by pushing its node away from its body, so the source of an n junction draws current out of the node and that of a p junction drives current into it.

Junctions and states
--------------------

Every drain and source that is not tied to its own body is a junction, named after its net and diffusion (``n1/n``, ``n2/p``). Where one net has the same diffusion in two wells, each junction also names its body (``Y/p@kp``, ``Y/p@inb``). Neither Magic nor the schematic gives a well junction. The sensors have no isolated well, so their benches add none and say so. The islands of the hardened stages are added as described under Islands.

A family lists the stable states of its cell, with the inputs that reach each state and the output level the state holds. The bench first runs every state without a hit and reads each junction's reverse bias at the time of the hit. A junction reverse-biased by more than a tenth of the supply is hit. Every other junction is printed as not simulated, because SPICE does not model low-field collection. A state whose output has already left its level before the hit gives a critical charge of 0.

For the sensor family the states are the flag clear and the flag set, both with ``TEST`` low and ``CLR_N`` high. ``TEST`` high and ``CLR_N`` low are printed as not used, because in them the flag is set by the self-test or held clear. The upset is ``FLAG`` off its level 5 ns after the hit.

Search
------

At nominal, every junction hit in the threshold state is screened once with a laser hit of twice the reference charge. The junctions that upset there are ordered by how early their output moved, which saves runs but decides nothing. The first three are bisected on a log scale over the decade below the screen charge, to 2 %. Each further junction is run once at the greatest of the three charges kept, and is bisected below it only if it upsets, so the three kept are the three weakest whatever the order. A bisection that never saw a pass or an upset tries the end of the decade once, and a result outside the decade is printed as a bound, never as a charge inside it.

A mismatch sample bisects only the three junctions that ``--weakest`` names, with no screen. The typical nominal run fails when its own three weakest differ from that list, so the samples never judge stale junctions.

``qcrit_fc`` is the least laser charge over the junctions of the string nets that ``--string`` names, and ``qcrit_cell_fc`` the least over every junction, the flag latch included. When none of the three weakest lies on the string, the weakest string junction is found in the same way. The ion shape is bisected on the three kept junctions.

``missed`` counts the string junctions that a laser hit of the reference charge leaves without an upset, and ``erased`` and ``erased_ion`` the junctions whose laser or ion hit of the reference charge upsets the kept state (the set flag). They are printed at nominal only.

Islands
-------

``--islands`` lists the isolated wells of a cell as ``NET:KIND:W:L`` entries, with the sizes in um. The bench adds each well's junction from the kit's diode models and hits it like any other junction:

.. list-table::
   :header-rows: 1

   * - Kind
     - Well
     - Model
     - Junction hit
   * - ``nwell``
     - NWell island tied to ``NET``, over the substrate
     - ``ddnwpsub`` from ``NET`` to ``VSS``
     - ``NET/well``, n over ``VSS``
   * - ``pwell``
     - p-well tied to ``NET``, over nBuLay inside an NWell at ``VDD``
     - ``isolbox`` with ``isosub`` on ``NET``, ``NWell`` on ``VDD`` and ``bn`` on ``VSS``
     - ``NET/well``, p under ``VDD``

A drawn cell gives its wells from its layout instead (Drawn wells). Each nwell is then ``ddnwpsub`` with ``ab`` and ``pb`` set to its drawn area and perimeter, and each pwell is ``dpwdnw`` with ``aw`` and ``pw`` set to those of its p-well, from ``NET`` to ``VDD``. The ring's own junction to the substrate lies between the two supplies, so it is left out. ``dpwdnw`` gives its capacitance diode the perimeter less 3 um, so a drawn p-well of 3 um perimeter or less is refused. With islands, every device body other than ``VDD`` and ``VSS`` must be one of them.

A net that no device uses as its body, an nwell under n devices or a pwell under p devices, and a p-well whose width or length is 2.1 um or less or whose width and length add to 5.7 um or less are refused. Below these sizes the ``isolbox`` model's inner well or the perimeter of its capacitance diode turns negative.

ngspice continues the depletion charge of a sidewall junction in forward bias with the coefficient of the bottom junction, so the charge jumps where the forward bias passes ``FC`` times the sidewall potential, and a transient that crosses the jump stops with a time step too small. The jump is ``CJSW pj (F1(VJ, M) - F1(PHP, MJSW))``, which the parameters of the kit's ``ddnwpsub`` make 1.7 fC at 0.255 V forward bias. The bench therefore writes ``flare_diodes.lib`` into its run folder from the kit's ``diodes.lib`` each time it runs. Each diode whose model has a sidewall capacitance is followed by a second diode that carries that capacitance as a bottom junction (``cj``, ``m`` and ``vj`` from ``cjsw``, ``mjsw`` and ``php``, with the perimeter as its area), and every other line is the kit's. The copy is equivalent wherever ngspice is right, which ``tests/hardened_bench.test`` compares, and one test there shows the kit's own ``ddnwpsub`` still stopping at the jump. The kit's diode corners all load the same ``diodes.lib``, so the islands do not depend on the corner.

A deck with islands finds its operating point by a fixed ladder of twenty gmin steps, because the plain Newton iteration and the adaptive ladder accept points with the wells forward-biased. With ten steps, the alarm latch under the ``backgen_pass`` fault stopped at its first time step at typ. It integrates with Gear. Decks without islands keep ngspice's defaults, so the sensor figures are unchanged.

Drawn wells
-----------

For every cell of the hardened family the generator also writes a well map, ``build/wells/CELL.wells``. After a comment line that names the generator, it holds one line ``NET KIND X Y`` for each isolated well, where ``X`` and ``Y`` are the centre in um of the box that the generator drew for the island or the p-well's hole. ``benches/well_junctions.py`` measures the mapped wells in the cell's GDS:

::

   $PYTHON_EXE benches/well_junctions.py FILE.gds FILE.wells [--cell TOP]

The GDS is read as the well-spacing check reads it (Hardened cells, Well-spacing check). An ``nwell`` point selects the merged NWell region that holds it, and a ``pwell`` point the isolated p-well that holds it, which is the drawn ``nBuLay`` inside a hole of the NWell. A point on a well's edge lies in no well. The script prints one line for each net and kind, in the order of the map:

.. code-block:: text

   NET KIND AREA_UM2 PERIMETER_UM
   note: NET KIND sums N wells

Area and perimeter have four decimals. A net with more than one well of a kind gets their sums, followed by the note.

An NWell is on ``VDD`` when its ties reach a ``VDD`` label through contacts and metal, with the ``VDD`` and ``VSS`` labels joined as in the well-spacing check. The script prints no figures and exits 1 with one line on the standard error when:

- the GDS or the map is missing or cannot be read, or the map has a line that is not ``NET KIND X Y`` or no line at all
- a kind is neither ``nwell`` nor ``pwell``
- a net and kind are given twice at one point or in one well
- a point lies in no well of its kind, or an ``nwell`` point lies in the NWell of ``VDD``
- points of two nets lie in one well
- an NWell that is not on ``VDD``, or an isolated p-well, holds no point

``benches/hits_alarm.tcl`` and ``benches/backgen_alarm.tcl`` run the script on the cell's GDS and map from ``--layout`` and ``--wells`` and print each island's area and perimeter with the file and script it came from. A line they cannot read, a net given twice and a missing ``PYTHON_EXE`` fail the bench.

Every junction
--------------

``--every`` with ``--low`` and ``--high`` in fC replaces the screen and the three weakest. Every junction hit in every state is bisected on a log scale between the two charges to 2 %, and the bench prints one line for each:

.. code-block:: text

   junction STATE NET/TYPE CHARGE_FC BOUND
   junction STATE NET/TYPE failed REASON
   lowfield STATE NET/TYPE BIAS_V

``BOUND`` is ``inside``, or ``above`` or ``below`` for a charge at an end of the range. A junction whose run fails is printed as failed with its reason and the others go on. The bench prints ``qcrit_fc``, ``failed`` and ``transients`` and then exits with an error when any junction failed. ``make hardened-study`` runs the hardened circuits and their kit references this way.

Families
--------

.. list-table::
   :header-rows: 1

   * - Family
     - Output
     - States
     - Upset
   * - ``sensor``
     - ``FLAG``
     - flag clear (threshold), flag set (kept)
     - held 5 ns after the hit
   * - ``sg13g2_inv_1``, ``sg13g2_inv_2``, ``hardened_inverter``
     - ``Y``
     - ``input_low``, ``input_high``
     - crosses half the supply
   * - ``sg13g2_buf_1``
     - ``X``
     - ``input_low``, ``input_high``
     - crosses half the supply
   * - ``hardened_majority``, ``kit_majority``
     - ``Y``
     - ``inputs_000`` to ``inputs_111``, the levels of ``A``, ``B`` and ``C``
     - crosses half the supply
   * - ``sg13g2_dfrbp_1``
     - ``Q``
     - ``stored_0``, ``stored_1``, loaded by a rising ``CLK`` that stays high
     - held 5 ns after the hit
   * - ``sg13g2_dlhr_1``
     - ``Q``
     - ``stored_0``, ``stored_1``, loaded with ``GATE`` high and then closed
     - held 5 ns after the hit
   * - ``sg13g2_sdfrbp_2``
     - ``Q``
     - as ``sg13g2_dfrbp_1``, with ``SCE`` and ``SCD`` low
     - held 5 ns after the hit
   * - ``hardened_loop``
     - ``Q``
     - ``stored_0``, ``stored_1``, set by an initial condition on ``Q`` and ``QB``
     - held 5 ns after the hit
   * - ``flare_alarm``
     - ``Q``
     - ``stored_0``, ``stored_1``, held with ``SET`` low and ``CLR_N`` high from an initial condition on ``store``, ``store_n`` and ``Q``, because its wells settle for hundreds of nanoseconds after a pulse
     - held 5 ns after the hit

``kit_majority`` is the majority of two ``sg13g2_nand2_1`` and one ``sg13g2_o21ai_1``, which the study flattens from the kit's transistor netlist into its own run folder.

Alarm latch benches
-------------------

``benches/hits_alarm.tcl`` (``hits_alarm``) runs the search above on three cells in one run at the same corner: the extracted latch with its drawn wells, the kit latch it is judged against (``--against``), and the kit cell nearest it in area (``--nearest``), both extracted by ``make kit-cells`` into ``--kit-netlists``. Each cell is screened at twice its own reference charge and its three weakest are bisected over the decade below. A least charge outside that decade, or no upset at the screen, stops the bench rather than give a bound as a figure. ``--pairs`` names junctions that lie under one spot, ``A+B`` separated by commas; in each state where both are reverse-biased the pair is also hit, each junction with the full charge, and searched like any other target.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``qcrit_fc``
     - least laser charge of the latch over every junction and pair, in fC
   * - ``reference_fc``
     - the same for the ``--against`` cell
   * - ``ratio``
     - ``qcrit_fc`` over ``reference_fc``
   * - ``nearest_fc``, ``nearest_ratio``
     - the same for the ``--nearest`` cell, printed only
   * - ``latch_transients``, ``transients``
     - ngspice transients of the latch, and of the whole run

The bench also prints the weakest state and junction of each cell.

``benches/backgen_alarm.tcl`` (``backgen_alarm``) hits the slave side of the latch with each long pulse. The slave side is every junction, wells included, on the nets of ``--slave``. In each threshold state, the bench first runs the cell without a pulse and fails unless the loop net ``--loop`` holds the state's level at the pulse time and 5 ns later. Each slave junction reverse-biased by more than a tenth of the supply is then hit with each pulse, and a run counts as a flip when the loop net is on the other side of half the supply 5 ns after the pulse ends. A loop net off its level before the pulse fails the bench. The same is done on the kit flip-flop ``--kit``, with its slave nets ``--kit-slave`` and its master's output ``--kit-loop``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``flips``
     - runs that left the latch's loop changed
   * - ``hits``
     - runs on the latch with a pulse
   * - ``reference_flips``, ``reference_hits``
     - the same on the kit flip-flop
   * - ``latch_transients``, ``transients``
     - ngspice transients of the latch, and of the whole run

Options and figures
-------------------

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
   * - ``--cell``
     - the subcircuit in ``$SIGNOFF_NETLIST``
   * - ``--family``
     - the family in ``benches/families.tcl``, ``sensor`` by default
   * - ``--reference``
     - the reference charge in fC: the class maximum for a sensor
   * - ``--string``
     - glob patterns of the string nets, separated by commas
   * - ``--weakest``
     - the three junctions that mismatch samples bisect
   * - ``--only``
     - the junctions to hit, for a kit reference cell
   * - ``--islands``
     - the isolated wells, ``NET:KIND:W:L`` separated by commas
   * - ``--every``, ``--low``, ``--high``
     - bisect every junction between the two charges in fC

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``qcrit_fc``
     - least laser charge over the string junctions, in fC
   * - ``qcrit_cell_fc``
     - least laser charge over every junction, in fC (nominal only)
   * - ``qcrit_ion_fc``
     - least ion charge over the three kept junctions, in fC (nominal only)
   * - ``missed``
     - string junctions that a hit of the reference charge leaves without a flag
   * - ``erased``
     - junctions whose laser hit of the reference charge erases a set flag
   * - ``erased_ion``
     - junctions whose ion hit of the reference charge erases a set flag
   * - ``transients``
     - ngspice transients that the run needed

Failures
--------

The bench exits with an error, and signoff counts every figure of that run as missing, when the netlist or the subcircuit is missing or holds a line it cannot read, when an option or the environment is wrong, when ngspice fails or a measure is missing, and when a transient needs more than 20,000 accepted time points, which ngspice's ``stop after`` bounds, or more than 5,000 rejected steps, which ngspice cannot stop on and the bench counts from ``rusage`` after the run. Each run writes its deck and log under ``$SIGNOFF_DIR/injection``.
