Hardened cells
==============

The hardened cells are built from triple-well hardened stages (Hardened stage), one stage for each pull-down expression that the cell's circuit names. Each stage splits every pull-up and pull-down path into a rail device and an isolated device. The rail devices P1 and N1 sit in the ordinary NWell and substrate. The isolated pull-up P2 and its always-on shunt PS sit in an NWell island of their own net ``kp``, and the isolated pull-down N2 and its shunt NS sit in a p-well of net ``kn`` over ``nBuLay``, ringed by NWell at ``VDD``. The written rules between these wells cannot be kept in a 3.78 um row against every neighbour, so the hardened cells are double-height row cells. ``generator/cells/hardened.tcl`` draws any circuit that the transform makes, one or more stages a cell.

Form
----

A hardened cell is 7.56 um tall on ``CoreSite``. It has ``VDD`` rails at its lower and upper edges and a shared ``VSS`` rail at 3.78 um. The upper half is a normal row, and the lower half a flipped row, so kit cells, kit rows and copies of the cell abut it as they abut each other.

Each stage is drawn as a tile of two columns:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Part
     - Drawing
   * - Rail gate
     - The upper half holds P1 and N1 as a CMOS gate row on the row template, N1 from 0.48 um above ``VSS`` and P1 down from 3.30 um above it. The upper NWell runs across the whole cell, 0.24 um past each side, and is tied under the upper ``VDD`` rail on the site grid, as the kit's cells are.
   * - Island
     - Under the rail gate, the island of P2 and PS hangs from just below the ``VSS`` rail into the lower half. One vertical poly column is the gate of P1, N1 and P2 of one input finger. PS is gated from a contact under the ``VSS`` rail, which is metal only over the island.
   * - P-well
     - Beside the island lies the p-well of N2 and NS, with its ``kn`` tie, inside an NWell ring with a tie to the lower ``VDD`` rail. NS is gated from a contact near the lower ``VDD`` rail.
   * - Margins
     - ``VSS`` substrate ties lie only in the margins between tiles and at both ends of the cell, where they abut the kit's ties.

Every device is split into the least number of equal fingers that fits its band, and each finger copy of a stage's gate sequence runs the other way, so that a series path and its fingers share diffusion from end to end. A gate whose diffusion cannot join its neighbour's starts a new strip. The gate inputs of every stage run on four Metal2 tracks in the lower half under the islands. The Metal1 pad of each input pin holds the Via1 cut to its track, and the LEF lists that cut among its obstructions, so a router reaches the pin on the track's Metal2. Each stage's output crosses from its island to its p-well in Metal1, and its output pin, where it is a port, sits on that crossing.

No Metal2 comes within 0.355 um of a rail's centre line. A block's power grid drops via stacks onto the rails wherever a stripe crosses them, with Metal2 pads 0.145 um each side of the centre line, and it does not read the cell's obstructions. ``kp`` and ``kn`` therefore cross the ``VSS`` rail on poly, from a Metal2 column below the rail to one above it, and the two ``VDD`` rails meet on a poly column in the right margin, so the cell has one ``VDD`` on its own. The margin ties stop 0.3 um short of these poly columns.

The lower half has no NWell at its ``VDD`` edge, so only the row below reaches into it, by 0.39 um. The cell must sit with its lower edge on a ``VDD`` line, that is on a flipped row of the platform, and nothing in its LEF keeps a placer from putting it on a normal row. A block must therefore fix it, as the tamper monitor's placement script does (Tamper monitor block, Flow).

Each band's nets that join more than one contact take a Metal2 track of their own over the band: three in the upper n band and three in the upper p band, and three in each island and p-well (the output, the inner node and the ``kp`` or ``kn`` side). An expression that needs more, such as the inverting majority in three fingers, with three inner nodes in its n network, is refused by the generator with a message naming the band.

The loop's two p-wells share one ``nBuLay`` and one ring, each in a hole of its own 0.62 um apart, and the second loop stage is drawn mirrored for this. The output stage has an ``nBuLay`` of its own, at least 1.5 um from the loop's, so no diffusion and no buried layer joins the loop and the output side.

Rules
-----

``generator/rules.tcl`` holds every number of the form with its kit rule:

.. list-table::
   :header-rows: 1
   :widths: 24 12 64

   * - Name
     - Value (um)
     - Use
   * - ``island_space`` (NW.b1)
     - 1.80
     - island to every NWell of another net: the upper NWell, the kit's NWell past the cell's side (``kit_nwell_side``, 0.30 um), another island
   * - ``buried_nwell`` (NBL.d)
     - 2.20
     - ``nBuLay`` to the island of its own stage and of the next
   * - ``buried_nactiv`` (NBL.e)
     - 1.00
     - ``nBuLay`` to N1's Activ and to the kit's N+ Activ past the cell's side (``kit_nactiv_side``, 0.11 um)
   * - ``buried_pactiv`` (NBL.f)
     - 0.50
     - ``nBuLay`` to the margin ties
   * - ``buried_space`` (NBL.b)
     - 1.50
     - ``nBuLay`` to another cell's, kept by 0.92 um of margin past each side
   * - ``buried_activ`` (nmosi.b), ``ring_activ`` (nmosi.c), ``ring_width`` (nmosi.d)
     - 1.24, 0.39, 0.62
     - ``nBuLay`` and ring around the p-well's Activ, and the ring between the loop's two holes
   * - ``latchup`` (LU.b)
     - 20.0
     - the farthest N1 from a margin tie

The kit's deck generates ``nBuLay`` under every NWell region at least 2.99 um wide. The cell's own NWell regions are all narrower, and the one that grows past that width, the upper NWell merged with the row above, keeps its generated ``nBuLay`` more than 1.5 um from the drawn one.

Alarm latch
-----------

``flare_alarm_1`` is the set-dominant latch of the architecture, three triple-well stages with 3x rail devices and 2x isolated devices (``params/flare_alarm_1.tcl``):

.. list-table::
   :header-rows: 1
   :widths: 16 34 26 24

   * - Stage
     - Pull-down expression
     - Output
     - Nets
   * - ``first``
     - ``SET | store & CLR_N``
     - ``store_n``
     - ``first_kp``, ``first_kn``
   * - ``second``
     - ``store_n``
     - ``store``
     - ``second_kp``, ``second_kn``
   * - ``output``
     - ``store_n``
     - ``Q``
     - ``output_kp``, ``output_kn``

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Port
     - Direction
     - Function
   * - ``SET``
     - input
     - high sets the latch, whatever ``CLR_N`` is
   * - ``CLR_N``
     - input
     - low clears the latch while ``SET`` is low
   * - ``Q``
     - output
     - the stored state, high when set
   * - ``VDD``
     - supply
     - both edge rails, one net, joined inside the cell
   * - ``VSS``
     - ground
     - the middle rail

The latch powers up set. On a slow ramp the loop decides near 0.1 V, where only leakage flows, and in the kit's models an n device leaks more near threshold the longer it is. The ``first`` stage's n devices on its ``store & CLR_N`` paths are therefore longer (``skew_n_l``), so ``store_n`` is pulled low on a ramp and ``store`` wins. A first sizing lengthened the stage's p devices instead (``skew_p_l``, now at the kit minimum) and needed 1.50 um to set at the slow corner on a 10 ms ramp, which made the clear seven times slower. The power-up bench (``powerup``) runs the extracted latch on a 1 ns and a 10 ms ramp at every corner, and ``alarm_powerup_tail`` repeats a 10 us ramp on 100 mismatch samples at the cold corner. The Verilog model in ``verilog/flare_alarm_1.v`` is a set-dominant latch that powers up set, with its delays and timing checks from the typical Liberty. The latch's timing and power views are described in Characterisation, Alarm latch measurements.

The cell is 48.48 um by 7.56 um, 366.51 um2 (signoff's lvs figure in the CI run of commit 0211261), against 8.64 um by 3.78 um, 32.66 um2, for ``sg13g2_dlhr_1``, 11.2 times its area. signoff's drc, lvs, pex, lef and original checks pass on it.

Hardness
--------

``hits_alarm`` hits every reverse-biased junction of the extracted latch, and every island and p-well with the area and perimeter drawn in its GDS, in both stored states with ``SET`` low and ``CLR_N`` high, and finds the least laser charge that leaves ``Q`` changed 5 ns later (Charge-injection bench, Alarm latch benches). Each state is held from the operating point, because the isolated wells settle for hundreds of nanoseconds after a set or clear. Two pairs of wells are also hit together, each with the full charge: the loop's two p-wells, which share a 0.62 um ring bar, and the second and output islands, 2.0 um apart. The same run finds the figure for ``sg13g2_dlhr_1``, against which the specification judges the latch, and for ``sg13g2_sdfrbp_2``, the kit's latch or flip-flop nearest it in area (72.58 um2), so that the wells' benefit is not read as the benefit of size. The figures are from signoff's spec check in the 8-core CI run of commit f976738.

.. list-table::
   :header-rows: 1
   :widths: 16 28 18 18 20

   * - Corner
     - ``flare_alarm_1`` (fC), weakest
     - ``sg13g2_dlhr_1`` (fC)
     - ``sg13g2_sdfrbp_2`` (fC)
     - Ratio to each
   * - typ
     - 184.6, ``stored_0:first_kn/n``
     - 24.85
     - 26.23
     - 7.43, 7.04
   * - slow
     - 133.5, ``stored_0:first_kn/n``
     - 16.64
     - 17.98
     - 8.02, 7.43
   * - cold
     - 140.9, ``stored_0:first_kn/n``
     - 17.59
     - 18.30
     - 8.01, 7.70

The weakest junction is the first stage's ``kn`` node with the latch holding a 0: a hit pulls ``kn`` low, and the shunt NS, whose gate is at ``VDD``, pulls ``store_n`` down after it. Neither pair was among the three weakest at any corner, and each is hit in one state only, because in the other one of its wells lies below a tenth of the supply. ``alarm_hardening`` and its stretch row hold at every corner. The run took 170, 183 and 175 transients at typ, slow and cold, of which 58, 61 and 55 on the latch.

A hit soon after a clear needs less. 3.75 ns after a clear pulse, ``first_kn`` is at 0.82 V instead of the 1.04 V it holds, and 0.97 times the typical figure flips the latch. The bench does not search that case, and ``signoff/pending`` lists it with its test.

``tests/hits_confirm.test`` checks the typical figure with a deck written apart from the bench, ``tests/cases/hits_alarm/confirm.sp``, on the kit's own diode models: 0.97 times 184.6 fC leaves ``Q`` low and 1.03 times drives it high, 5 ns after the hit (0.1 mV and 1.20 V when the deck was run at commit 853d4f3).

``backgen_alarm`` hits the slave side, the output stage's junctions, its two wells and ``Q``, with rectangular 10 mA pulses of 600 ps and 900 ps in both stored states, and counts the runs whose loop has changed 5 ns after the pulse. Its figures are from the same run. The same bench on the extracted ``sg13g2_dfrbp_1``, with ``CLK`` high so that its master's output transmission gate conducts, hits the nets after that gate and watches the master's output.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Latch loop flips (runs)
     - ``sg13g2_dfrbp_1`` master flips (runs)
     - Transients
   * - typ
     - 0 (8)
     - 4 (20)
     - 36
   * - slow
     - 0 (8)
     - 4 (22)
     - 38
   * - cold
     - 0 (8)
     - 4 (20)
     - 36

The flip-flop's master flips on the hits of its slave node ``net5`` in both states with both pulses, so the bench sees back-generation where a transmission gate joins the two sides, and ``backgen_reference`` holds it to at least one flip at typ. In each of the latch's states four of its six slave junctions lie below a tenth of the supply and are printed as not simulated: with ``Q`` low the output island sits 0.08 V above it through the shunt PS, and with ``Q`` high the output p-well sits 0.09 V below its ring. The fault ``backgen_pass`` adds an n device with its gate on ``VDD`` from ``Q`` to ``store``; with it, the pulses on that device's diffusion at ``Q``, on the output stage's ``kn`` node and on the output island's well pull ``store`` low through the device while the latch is set, at every corner, and ``alarm_backgen`` fails.

Well-spacing check
------------------

The kit's deck joins the source and drain of a transistor through its channel, so it reports no NW.b1, NBL.c, NBL.d, NBL.e or NBL.f error between shapes whose nets meet only through a transistor, and every hardened cell has such nets. ``checks/well_spacing.py`` measures these rules itself. It reads a GDS, traces nets through contacts and metal with the transistor channels cut, adds the deck's generated ``nBuLay``, and prints the least NW.b1, NBL.c, NBL.d, NBL.e and NBL.f distance between different nets and the least NBL.b distance within one net, each with its place and nets:

::

   $PYTHON_EXE checks/well_spacing.py FILE.gds [--cell TOP] [--joined VDD,VSS]

Labels named in ``--joined`` join every net that carries them, as the level above joins rails. Other label texts never join nets. Because a well that overlaps or touches another is no space, the check also traces the nets a second time without the wells and reports every NWell or ``nBuLay`` region that holds the ties of two nets (``NW.merge``) or of none (``NW.float``). It exits 1 when a distance is under its rule or a region is merged or floating, and 2 when it cannot run. ``checks/wells.tcl`` runs it on many files at once and prints each rule's least distance over all of them and the number of files with a merged or floating well.

A well that merges with a tieless NWell keeps its own tie as its only one, so it passes. The test of that case stays as a listed miss.

Abutment arrays
---------------

signoff's abutment check stacks single-height rows against a double-height cell, so it judges the wrong rails, and that item stays in ``signoff/pending``. ``generator/arrays.py`` builds the project's own arrays of each hardened cell instead, 58 for ``flare_alarm_1``: kit cells beside it at both heights and on both sides (``sg13g2_dlhq_1``, ``sg13g2_slgcp_1``, ``sg13g2_o21ai_1``, ``sg13g2_inv_1``, ``sg13g2_dfrbp_1``, each also mirrored), kit rows above and below in five arrangements, the three sensors beside it, and copies of itself in every flip side by side and stacked at seven offsets. ``signoff/arrays.toml`` lists the arrays as cells, and its drc runs the kit's deck on them.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Command
     - What it does
   * - ``make arrays``
     - writes the arrays of every hardened cell to ``build/arrays/``
   * - ``make wells``
     - runs the well-spacing check on every hardened cell and every array, and fails when a rule is under its value
   * - ``make arrays-drc``
     - runs ``signoff run signoff/arrays.toml --only drc``

In ``make wells`` at commit 0211261 (the eight-core CI run of that commit) the least distances over the cell and its 58 arrays were:

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 56

   * - Rule
     - Least (um)
     - Limit (um)
     - Where
   * - NW.b1
     - 1.820
     - 1.80
     - the first island to the upper NWell, in the cell
   * - NBL.b
     - 1.890
     - 1.50
     - the drawn ``nBuLay`` to the one generated under the upper NWell and the row above (``rows_1``)
   * - NBL.c
     - none within 10 um
     - 3.20
     - every ``nBuLay`` is at ``VDD``
   * - NBL.d
     - 2.200
     - 2.20
     - the first island to its p-well, in the cell
   * - NBL.e
     - 1.315
     - 1.00
     - generated ``nBuLay`` to a kit cell's N+ Activ in the row above (``rows_1``)
   * - NBL.f
     - 0.800
     - 0.50
     - the end tie, in the cell

The kit's deck passed all 58 arrays in the same run's ``make arrays-drc``.

Faults
------

Two planted faults in ``tests/faults/`` guard the form. Each is a ``[[fault]]`` of ``signoff/flare.toml`` whose command, ``make wells``, rebuilds the cells and arrays from the patched generator and runs the check, which must fail. The figures below are from ``make wells`` with each patch applied to commit 0211261.

.. list-table::
   :header-rows: 1
   :widths: 18 44 38

   * - Fault
     - Patch
     - Caught as
   * - ``island_merge``
     - the first island 1.0 um in x from the reach of a kit cell's NWell past the left side
     - NW.b1 1.048 um beside ``sg13g2_dlhq_1``
   * - ``nbulay_edge``
     - the last ``nBuLay`` widened to 0.5 um from the right side
     - NBL.e 0.610 um beside ``sg13g2_o21ai_1``, and NBL.b 1.000 um against a mirrored copy

Open items
----------

The latch has its Liberty and stands three times in the block's alarm register. ``signoff/pending`` still holds its abutment item, with its tool reason.
