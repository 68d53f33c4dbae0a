Sensor cells
============

A sensor is a string of inverter stages with weak restoring devices that drives the set of a flag latch. ``TEST`` is the first stage's gate and is held low by the block, so odd nodes idle high and even nodes idle low. A hit on a stage node flips it for as long as the collected current outruns its restore device, the string carries the pulse to the latch, and ``FLAG`` stays high until ``CLR_N`` is low.

String
------

Each stage is starved only on the side that holds its idle level. An odd stage has a p restore device in series with its p collect device, and an even stage an n restore device in series with its n collect device. The other device of each stage switches at full strength, so a flipped node drives the next stage hard.

The restore gates take one of two drives, chosen by ``bias_l``:

- ``rail``: the p restore gates are on ``VSS`` and the n restore gates on ``VDD``. The restore devices are weakened by their length alone.
- a length: one bias branch per cell sets the restore current. A diode-connected p device (``MPM``, gate and drain on ``bias_p``), a bias device (``MNB``, gate on ``VDD``, of length ``bias_l``) and a diode-connected n device (``MNM``, gate and drain on ``bias_n``) are in series from ``VDD`` to ``VSS``. The p restore gates are on ``bias_p`` and the n restore gates on ``bias_n``, so every restore device mirrors the branch current at a low overdrive.

A restore device at full overdrive must be long to be weak, and the charge in its channel then follows the node it holds, which sets a floor on the critical charge. A mirrored device carries the same small current with little channel charge, so the mirrored cell reaches a lower threshold. The branch draws a static current, while the restore devices carry none at idle because their nodes sit at the rails. A hit on the branch moves the restore current for a few nanoseconds and raises no flag, so the branch's junctions are not counted among the string's.

The branch lies at the left end of the cell. ``bias_p`` and ``bias_n`` reach the restore gates on two Metal2 lines at the heights of tracks 1 and 4, which the LEF covers as obstructions.

Flag latch
----------

The set device ``MNS`` takes the last string node and reaches ``VSS`` through ``MNE``, whose gate is ``CLR_N``, so a clear dominates a set. ``MPL`` clears the storage node ``qb`` high, the weak keeper ``MPK`` holds it high, and the n keeper ``MNK`` holds it low through its own ``CLR_N`` device ``MNH``. The latch is skewed so that the flag powers up set. The skew does not hold over the mismatch tail (Limits). The preset ``standard`` fixes its sizes.

Pins
----

Every pin is on Metal1. Each signal pin is drawn wide enough for a router to land a Via1 on it in either direction, which needs a Metal1 square of 0.29 um, the Via1 with its end enclosure turned either way. They are as wide as the input pin of the kit's ``sg13g2_inv_1``, rounded up to 10 nm:

.. list-table::
   :header-rows: 1

   * - Pin
     - Metal1
     - Place
   * - ``TEST``
     - 0.32 by 0.52 um
     - over the first stage's gate contact on track 2
   * - ``CLR_N``
     - 0.32 by 0.52 um, with its wire on track 2
     - over the gate contact of ``MPL`` and ``MNE``
   * - ``FLAG``
     - 0.32 um wide, the height of the output contact column
     - over the output contact column
   * - ``VDD``, ``VSS``
     - the rails, with the contact columns they feed
     - top and bottom edges

The generator reads each pin back from the LEF that Magic writes and refuses a cell whose signal pin holds no such square. Magic writes a pin as horizontal strips (``CLR_N`` is three), so the strips are taken together. The LEF is in the form of the kit's ``sg13g2_stdcell`` LEF: the supply pins carry ``SHAPE ABUTMENT`` and ``NETEXPR``, and the gate and diffusion areas of the signal pins are given on Metal1, the gate areas under the ``OXIDE1`` antenna model. Magic's LEF leaves out the cell's cuts, so the generator reads them from the cell's GDS (``generator/cuts.py``) and adds each one to the obstructions, so that a router keeps its own vias clear of them.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
     - Range
   * - ``stages``
     - inverters in the string
     - even, 2 to 30
   * - ``restore_w``
     - width of the restore devices and of the bias branch
     - 0.15 to 0.65 um
   * - ``restore_l``
     - length of the p restore devices and of ``MPM``
     - 0.13 to 5.00 um
   * - ``restore_n_l``
     - length of the n restore devices and of ``MNM``
     - 0.13 to 5.00 um
   * - ``bias_l``
     - length of ``MNB``, or ``rail``
     - 0.13 to 5.00 um, or ``rail``
   * - ``collect_w``
     - width of the collect devices
     - 0.15 to 0.65 um
   * - ``set_w``
     - width of ``MNS`` and ``MNE``
     - 0.15 to 0.65 um
   * - ``latch``
     - latch sizing preset
     - ``standard``

Sizes lie on a 5 nm grid.

Classes
-------

.. list-table::
   :header-rows: 1

   * - Cell
     - ``restore_l``
     - ``restore_n_l``
     - ``bias_l``
     - Width (LEF ``SIZE``)
   * - ``flare_sensor_s1``
     - 0.50 um
     - 0.50 um
     - 5.00 um
     - 17.76 um
   * - ``flare_sensor_s2``
     - 3.00 um
     - 5.00 um
     - ``rail``
     - 16.80 um
   * - ``flare_sensor_s3``
     - 0.20 um
     - 1.00 um
     - ``rail``
     - 10.08 um

All three have two stages, ``restore_w`` and ``collect_w`` of 0.15 um, ``set_w`` of 0.30 um and the ``standard`` latch.

The least laser critical charge over the string junctions, from the threshold benches of ``signoff run signoff/flare.toml`` at nominal, is:

.. list-table::
   :header-rows: 1

   * - Cell
     - typ
     - slow
     - cold
     - Window
   * - ``flare_sensor_s1``
     - 2.44 fC
     - 1.86 fC
     - 1.77 fC
     - 1.0 to 4.0 fC
   * - ``flare_sensor_s2``
     - 4.23 fC
     - 3.29 fC
     - 3.79 fC
     - 2.5 to 8.0 fC
   * - ``flare_sensor_s3``
     - 11.3 fC
     - 6.81 fC
     - 8.61 fC
     - 5.0 to 16.0 fC

In ``flare_sensor_s3`` the latch's ``qb`` needs less charge than the string (7.87 fC at typ in the same run), which the bench prints as ``qcrit_cell_fc``. In the same run the ion shape needed less charge than the laser shape in every class (4.35 fC for s3 at typ, under its 5.0 fC minimum), and no row of the specification bounds it. ``reports/sensor_margin.md`` compares each class with the kit's ``sg13g2_inv_1`` and ``sg13g2_dfrbp_1``.

Limits
------

Two rows of the project are not met, and ``signoff/pending`` lists them. An ion hit of 16 fC on the p diffusion of ``qb`` erases a set flag of ``flare_sensor_s3`` at every corner (``s3_flag_kept_ion``), because the 50 ps pulse lifts ``qb`` above the supply before any keeper acts. A few mismatch samples of every class power up with the flag clear after a 10 us ramp at the cold corner, because the flag latch's power-up skew does not hold over the mismatch tail. With ``FLAG`` on 5 fF, the tail bench finds one of 100 samples of ``flare_sensor_s3`` (``s3_powerup_tail``, in the CI runs of commit a905fbc). In a run outside CI with ``FLAG`` on a kit gate input, as in the block, samples of ``flare_sensor_s1`` and ``flare_sensor_s2`` powered up clear as well, so ``s1_powerup_tail`` and ``s2_powerup_tail`` hold only on the 5 fF load. The block's boot sequence pulses ``TEST`` before it relies on a flag, which sets every flag.
