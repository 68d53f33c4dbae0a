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

An n diffusion collects by pulling its node towards its body, and a p diffusion by pushing its node away from its body, so the source of an n junction draws current out of the node and that of a p junction drives current into it.

Junctions and states
--------------------

Every drain and source that is not tied to its own body is a junction, named after its net and diffusion (``n1/n``, ``n2/p``). Magic extracts no well junction, and the sensor family has no isolated well, so the bench adds none and says so.

A family lists the stable states of its cell, with the inputs that reach each state and the output level the state holds. The bench first runs every state without a hit and reads each junction's reverse bias at the time of the hit. A junction reverse-biased by more than a tenth of the supply is hit. Every other junction is printed as not simulated, because SPICE does not model low-field collection. A state whose output has already left its level before the hit gives a critical charge of 0.

For the sensor family the states are the flag clear and the flag set, both with ``TEST`` low and ``CLR_N`` high. ``TEST`` high and ``CLR_N`` low are printed as not used, because in them the flag is set by the self-test or held clear. The upset is ``FLAG`` off its level 5 ns after the hit.

Search
------

At nominal, every junction hit in the threshold state is screened once with a laser hit of twice the reference charge. The junctions that upset there are ordered by how early their output moved, which saves runs but decides nothing. The first three are bisected on a log scale over the decade below the screen charge, to 2 %. Each further junction is run once at the greatest of the three charges kept, and is bisected below it only if it upsets, so the three kept are the three weakest whatever the order. A bisection that never saw a pass or an upset tries the end of the decade once, and a result outside the decade is printed as a bound, never as a charge inside it.

A mismatch sample bisects only the three junctions that ``--weakest`` names, with no screen. The typical nominal run fails when its own three weakest differ from that list, so the samples never judge stale junctions.

``qcrit_fc`` is the least laser charge over the junctions of the string nets that ``--string`` names, and ``qcrit_cell_fc`` the least over every junction, the flag latch included. When none of the three weakest lies on the string, the weakest string junction is found in the same way. The ion shape is bisected on the three kept junctions.

``missed`` counts the string junctions that a laser hit of the reference charge leaves without an upset, and ``erased`` and ``erased_ion`` the junctions whose laser or ion hit of the reference charge upsets the kept state (the set flag). They are printed at nominal only.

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

The bench exits with an error, and signoff counts every figure of that run as missing, when the netlist or the subcircuit is missing or holds a line it cannot read, when an option or the environment is wrong, when ngspice fails or a measure is missing, and when a transient needs more than 20,000 accepted time points, which ngspice's ``stop after`` bounds. Each run writes its deck and log under ``$SIGNOFF_DIR/injection``.
