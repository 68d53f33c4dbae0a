Hardened stage
==============

A hardened stage splits each pull-up and pull-down path of a CMOS gate into a rail device, whose drain sees the full field, and an isolated device that connects it to the output from a well biased so that its junctions see almost none. The generator's transform builds such a gate from a series-parallel pull-down expression in one of two variants, following A Digital CMOS Design Technique for SEU Hardening, Sections III.B and III.C. The paper's figures are not in the reference copy, so the circuits are reconstructed from its text. No hardened cell has a layout yet. The study circuits below exist as schematics only, and the hardened stage study settles the variant and sizes of each central cell on them.

Transform
---------

The pull-down expression uses ``&`` for series, ``|`` for parallel, parentheses, and input names. The n networks follow the expression and the p networks are its dual. Negation and exclusive or have no place in one pull-down network, so an expression with ``!``, ``^`` or any other operator is refused as not series-parallel, as is an expression that names no input or a name that is not an input of the circuit.

Both variants share the pull-up side and the rail pull-down:

.. list-table::
   :header-rows: 1
   :widths: 10 10 22 22 16 20

   * - Role
     - Type
     - Between
     - Gates
     - Body
     - Width
   * - P1
     - pmos
     - ``kp`` and ``VDD``
     - dual network
     - ``VDD``
     - ``rail`` units
   * - P2
     - pmos
     - output and ``kp``
     - dual network
     - ``kp``, own NWell island
     - ``isolated`` units
   * - PS
     - pmos
     - output and ``kp``
     - ``VSS``, always on
     - ``kp``, in P2's island
     - ``shunt_w`` by ``shunt_l``
   * - N1
     - nmos
     - ``kn`` and ``VSS``
     - network
     - ``VSS``
     - ``rail`` units

The bulk variant passes the low from ``kn`` to the output through one p device in a well of its own, driven by a plain CMOS gate of the same function, so that its gate is low whenever the pull-down conducts:

.. list-table::
   :header-rows: 1
   :widths: 10 10 22 22 16 20

   * - Role
     - Type
     - Between
     - Gates
     - Body
     - Width
   * - P4
     - pmos
     - ``kn`` (drain) and output
     - ``inb``
     - ``inb``, own NWell island
     - ``pass_w``
   * - P5
     - pmos
     - ``inb`` and ``VDD``
     - dual network
     - ``VDD``
     - one unit
   * - N5
     - nmos
     - ``inb`` and ``VSS``
     - network
     - ``VSS``
     - one unit

The triple-well variant puts the isolated pull-down in a p-well over nBuLay, inside an NWell ring at ``VDD``:

.. list-table::
   :header-rows: 1
   :widths: 10 10 22 22 16 20

   * - Role
     - Type
     - Between
     - Gates
     - Body
     - Width
   * - N2
     - nmos
     - output and ``kn``
     - network
     - ``kn``, isolated p-well
     - ``isolated`` units
   * - NS
     - nmos
     - output and ``kn``
     - ``VDD``, always on
     - ``kn``, in N2's p-well
     - ``n_shunt_w`` by ``n_shunt_l``

One unit is the device width of ``sg13g2_inv_1``, 0.74 um for n and 1.12 um for p. Every device of a network has the same width, and every length other than a shunt's is 0.13 um. Devices are named by role and number in the network (``MP1_1``), and inner nets of a network by role (``p1_1``). A stage of a circuit with more than one stage carries the stage's name before both (``MS1_P1_1``, ``s1_kp``).

Isolated wells
--------------

The transform lists each isolated well with its net, its kind and the devices in it. Until a layout exists it also estimates the well's size for the benches, which add the well's junction from the kit's diode models. The devices sit side by side in an island 1.2 um high (the row template's island), each folded into fingers as wide as the Activ that the NWell enclosure of 0.31 um (rule NW.c) leaves, with 0.34 um of diffusion between fingers (the drain length of the kit's device models). A p-well also carries the 2.1 um that the kit's ``isolbox`` model takes as its ring on each axis. The charge-injection bench adds an NWell island as the kit's ``ddnwpsub`` and a p-well as its ``isolbox``, with each sidewall capacitance moved into a diode of its own (Charge-injection bench, Islands).

Study circuits
--------------

The parameter sets under ``params/hardened/`` describe the study circuits. ``make views`` writes their schematics and symbols to ``build/xschem/``, the LVS netlist to ``build/netlist/`` and the ngspice netlist to ``build/simulation/``. The committed copies are in ``xschem/``.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Cell
     - Ports
     - Function
   * - ``flare_hardened_inverter_bulk``, ``flare_hardened_inverter_triple``
     - ``A``, ``Y``
     - ``Y = !A``
   * - ``flare_hardened_majority_bulk``, ``flare_hardened_majority_triple``
     - ``A``, ``B``, ``C``, ``Y``
     - ``Y = !(A&B | B&C | A&C)``
   * - ``flare_hardened_loop_bulk``, ``flare_hardened_loop_triple``
     - ``Q``, ``QB``
     - stage ``s1`` drives ``QB`` from ``Q``, stage ``s2`` drives ``Q`` from ``QB``

Every cell also has ``VDD`` and ``VSS``.

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
     - Range
   * - ``family``
     - ``hardened_bulk`` or ``hardened_triple``
     -
   * - ``circuit``
     - ``inverter``, ``majority`` or ``loop``
     -
   * - ``rail``
     - width of P1 and N1 in units
     - 1 to 4
   * - ``isolated``
     - width of P2, and of N2 in the triple-well variant, in units
     - 1 to 4
   * - ``shunt_w``, ``shunt_l``
     - size of PS
     - 0.15 to 10 um, 0.13 to 5 um
   * - ``pass_w``
     - width of P4, bulk variant only
     - 0.15 to 10 um
   * - ``n_shunt_w``, ``n_shunt_l``
     - size of NS, triple-well variant only
     - 0.15 to 10 um, 0.13 to 5 um

Study
-----

``make hardened-study`` runs outside CI and writes ``reports/hardened_stage.md`` and ``reports/hardened_stage_junctions.md``. For each study circuit and variant at every corner of the specification, it bisects the critical charge of every reverse-biased junction in every state, measures the output's low level and fall at 15 fF, sweeps the inverter's sizes one at a time, and runs the kit references of the hardening rows. It ends with the variant and sizes chosen for ``flare_voter_1``, ``flare_alarm_1`` and ``flare_clear_1``, and the rows each is expected to miss. The report names the commit and the run behind every figure.
