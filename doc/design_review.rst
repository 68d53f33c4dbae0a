Design review findings
======================

This is the project's own table of the design review. It enters every finding with its failing case, its severity, the fix or the reason for none, and the test or signoff run that covers it. Where no such test or run exists yet, the finding is carried by its rows in ``signoff/pending``, which are named by their keys until the covering test or run lands. A row named without a key is met in ``signoff run signoff/flare.toml``. The three sensor cells and the alarm latch are built so far, so most findings are still carried by pending rows.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Test, run or pending row
   * - 1
     - The bulk hardened stage is soft with its output low. P4 passes a low only below threshold, and the always-on shunt PS carries a hit on P1 to ``Y``. A hit on the drain of P1 upsets ``Y`` at 15.9 fC (typ), 9.4 fC (slow) and 7.1 fC at -40 C, against 126 fC and 71 fC for ``sg13g2_inv_1`` at typ and slow. P4's source on ``Y`` upsets at 27.6 fC and 16.1 fC. A loop of two bulk stages flips at 27.7 fC and 20.0 fC, against 44.7 fC and 27.2 fC for ``sg13g2_dlhr_1``. At 1 pC the node KP reaches 2.2 V and turns P2 on.
     - serious
     - The transform gains a triple-well variant. Each hardened cell is settled on its schematic in both variants against its kit reference before layout. The bulk inverter stays as the reproduction of the circuit of A Digital CMOS Design Technique for SEU Hardening, Section III.C. The hardening rows bind at a ratio of 1.5 and print 2.0 as a stretch.
     - The generator's transform builds both variants, and the hardened stage study (``make hardened-study`` at commit 5761cdf, Hardened stage study) simulates the inverter, the inverting majority and the two-stage loop in each on their schematics at typ, slow and cold, every reverse-biased junction in every state, against ``sg13g2_inv_1``, ``sg13g2_inv_2``, ``sg13g2_buf_1``, ``sg13g2_dlhr_1`` and a majority of kit cells. The bulk inverter is the softer variant at every corner and falls to 18.0 fC at cold against 64.1 fC for ``sg13g2_inv_1``, so the finding holds, although the study's bulk inverter needs 47 fC at typ where the review saw 15.9 fC. The review's sizes, loads and junction lists are not recorded, so the difference is not explained. The study chooses the triple-well variant for ``flare_voter_1``, ``flare_alarm_1`` and ``flare_clear_1`` and expects each to meet its hardening row. ``tests/transform.test`` checks the transform's devices and connections. ``flare_alarm_1`` is drawn in the triple-well variant (Hardened cells). Pending are ``flare:spec:voter_hardening``, ``flare:spec:alarm_hardening``, ``flare:spec:clear_hardening``, ``cells:flare_voter_1`` and ``cells:flare_clear_1``, because no hardened cell has been hit yet and the voter and the clear cell are not built.
   * - 2
     - One hit on a single shared clear cell erases a real alarm. A 1 pC hit on its output stage keeps ``CLR`` active for 2.7 ns (typ) and 3.6 ns (slow), which clears every flag and all three latches. A voter that idles low turns a 1 pC hit on its KP island into ``ALARM_N`` low for 2.0 ns to 2.5 ns.
     - serious
     - Each latch has its own clear cell. ``CLR_N`` and ``ALARM_N`` idle high, the stronger state of the hardened stage. The consumer qualifies ``ALARM_N`` over 4 ns, and false and lost alarms are defined on two of three latches or an excursion of that length.
     - In the hardened stage study (``make hardened-study`` at commit 5761cdf, Hardened stage study) the triple-well majority needs more charge to pull its output low from the idle state of the clear cell (every input low) than its least over every state, at every corner, so an output that idles high is the stronger state for the chosen variant. The length of the pulse a 1 pC hit leaves is not simulated there. Pending are ``flare:spec:path_errors`` and ``faults:shared_clear``.
   * - 3
     - Polarity errors. A clear output ``CLR = !maj(REQ, ...)`` idles high and holds every sensor and latch clear. Every odd ``stages`` leaves the string output high, so the active-high set holds the flag, three stages included.
     - serious
     - The clear output is ``CLR_N``, active low. ``stages`` must be even, and the parameter reader rejects odd counts.
     - ``tests/params.test`` rejects every odd count from 1 to 31. The sensor circuit takes ``CLR_N`` as an active-low clear, the polarity the clear cell will drive. signoff's logic check passes for the three sensors at every corner.
   * - 4
     - Islands under the VDD rail break rule NW.b1. The kit's NWell reaches 0.39 um past the cell top, so a flipped kit row above places VDD NWell in this row from y = 3.39 um. An island there merges with it and shorts its net to VDD.
     - serious
     - Islands lie between y = 0.39 um and 1.59 um, with no NWell of the cell above them and the NMOS devices of the column above the island. The rule is kept in ``generator/rules.tcl``. A hardened inverter is expected to be several times the width of ``sg13g2_inv_2``.
     - The double-height form of the later review replaced this placement (Hardened cells). Its islands keep NW.b1 (``island_space`` in ``generator/rules.tcl``) from the upper NWell and from the worst kit NWell beside and above. ``make wells`` runs the well-spacing check on ``flare_alarm_1`` and its 58 abutment arrays, among them kit rows above (flipped) and below and copies of the cell stacked in every flip, and fails ``make check`` when a rule is under its value. signoff's abutment check passes for the sensors in every flip and misjudges the double-height cell (``flare:abutment:rows_7.56um/*``). The routed check passes on the block, which holds three ``flare_alarm_1``, and ``make block`` runs the well-spacing check on its GDS.
   * - 5
     - The low level of a bulk stage is a subthreshold tail. It is 0.04 V to 0.08 V at DC, but 0.26 V to 0.28 V 6 ns after the edge and 0.46 V to 0.47 V with 300 fF. At the slow corner the fall from 70 % to 30 % takes 13.2 ns at 100 fF and 38.7 ns at 300 fF, and at -40 C the fall to 30 % takes about 94 ns.
     - serious
     - Reduced-swing outputs carry a ``max_capacitance`` of 15 fF, are characterised only up to it, and state their ``levels`` at that load and the logic check's step. A bench holds a low noise margin of 0.15 V. No reduced-swing output drives ``ALARM_N``, ``CLR_N`` or another long net, and the nets between hardened cells are don't-touch in the block.
     - The hardened stage study (``make hardened-study`` at commit 5761cdf, Hardened stage study) measures each stage's low 6 ns after the edge and at DC and its fall to 30 % at 15 fF, on ``benches/hardened_levels.tcl``. The bulk stages settle as the review found, and at cold their fall to 30 % takes tens of nanoseconds even at 15 fF. The triple-well stages swing fully. The study admits to ``ALARM_N`` and ``CLR_N`` only a stage whose low 6 ns after the edge is under a tenth of the supply at every corner, and it chooses the triple-well variant for every central cell, so none has a reduced-swing output. ``tests/hardened_levels.test`` compares the bench with a deck written apart. Pending is ``flare:spec:hardened_swing``, for the bulk hardened inverter of a later release.
   * - 6
     - The slow corner of the first plan is hot, but cold is the worst corner for the hardened stage, and cooling is a tamper method.
     - serious
     - A third corner, ``cold`` (ss, 1.08 V, -40 C), holds for every row and view.
     - The cold corner is part of the locked limits and applies to every row, and the Liberty view has a cold file, ``lib/flare_cold_1p08V_m40C.lib``. The hardened stage study (``make hardened-study`` at commit 5761cdf, Hardened stage study) runs every circuit and reference at cold as well. Cold is the weakest corner of every bulk circuit but the loop. In the triple-well variant the inverter and the majority need within 3 % of the same charge at slow and at cold, and the loop is weaker at slow.
   * - 7
     - A hit on an isolated well is unbounded in the extracted netlist, because Magic extracts no well junction. At 1 pC, KP went to -13.7 V and the back-generation pulse to -39 V, so rows would be decided by the models far outside their range.
     - serious
     - The benches add each island's junction diode and capacitance from the kit's diode models. Only junctions reverse-biased by more than a tenth of the supply are hit, and low-field junctions are listed as not simulated (A Digital CMOS Design Technique for SEU Hardening, Section V).
     - The charge-injection bench hits only junctions reverse-biased by more than a tenth of the supply and prints the others as not simulated. ``tests/injection.test`` checks the charge convention: a 5 fC laser hit on a lone 10 fF node steps it by Q/C within 2 %, an n hit moves a node held high down, and a p hit moves a node held low up. With ``--islands`` the bench adds each isolated well's junction from the kit's ``ddnwpsub`` and ``isolbox``, with their sidewall capacitances split off because ngspice's diode stops at a charge step there (Charge-injection bench, Islands), and it bounds rejected steps by count as well as accepted points. ``benches/island_check.tcl`` compares the clamped voltage of one hit on the triple-well inverter's p-well with the kit's diode equations at the sensed current, and the hardened stage study (``make hardened-study`` at commit 5761cdf, Hardened stage study) gives the two within 0.2 %. ``tests/hardened_bench.test`` holds them within 0.5 %.
   * - 8
     - CI time. The first plan needed about 38,000 transients, which take 83 minutes on 8 cores and 5.6 hours on 2. The mismatch rows alone needed 9.5 CPU hours.
     - serious
     - Every junction is screened with one run at twice the reference charge, and only the three weakest are bisected over one decade. Mismatch samples run only on the three weakest nominal junctions, and kit references only on their one or two sensitive nodes. Budgets are kept by count (12,000 bench and 4,000 characterisation transients), and every bench prints its count.
     - The bench screens once at twice the reference and bisects three junctions, mismatch samples bisect only the three that ``--weakest`` names, and every run prints ``transients``. Every transient is bounded by a count of accepted time points. The three threshold benches print their counts in ``signoff run signoff/flare.toml``, and the closing note of each landing sums them.
   * - 9
     - The mismatch tail is not judged. An s1 class centred at 1.3 fC with a spread of 10 % passes every row while the weakest of 300 sensors sits at 0.92 fC. Thirty samples pass a true spread of 0.12 about one time in nine.
     - serious
     - The threshold window must hold on every one of the 30 samples, and the study prints a 95 % confidence interval for each size point.
     - The rows ``s1_threshold_mc``, ``s2_threshold_mc`` and ``s3_threshold_mc`` hold the window on each of 30 samples in ``signoff run signoff/flare.toml``. ``make spread-study`` prints a 95 % confidence interval for each size point.
   * - 10
     - Clear, power-up and self-test modes. The power-up state is undefined, a self-test raises a real alarm, and the sensors are blind while the clear is held. A 1 pC hit on a kit inverter driving ``REQ`` leaves a pulse of 1.16 ns to 1.44 ns, which passes a 1.0 ns filter.
     - serious
     - Flags and latches power up set, which is the fail-secure state. The boot runs a self-test and then the clear. The filter time lies between 2.0 ns and 8.0 ns, ``REQ`` comes from a triplicated register, and the datasheet states the blind window.
     - The sensor flags power up set through the skew of the flag latch, and the sensors' Verilog model states it. The row ``powerup`` holds at every corner with ``benches/powerup.sp``, and the rows ``s1_powerup_tail`` to ``s3_powerup_tail`` repeat it on 100 samples at the cold corner, where ``flare:spec:s3_powerup_tail`` is pending. Pending are also ``flare:spec:clear_filter``, and the boot sequence under ``block:boot_self_test``.

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 36 28 36

   * - Finding
     - Fix
     - Test, run or pending row
   * - xschem returns 10 both for a good netlist and for one with a missing symbol, which it drops. Magic returns 0 after a script error, and ngspice returns 0 after a failed measure.
     - Every step checks its outputs rather than the exit code.
     - ``tests/schematic.test`` fails the netlist step on a missing symbol although xschem exits as usual. The generator reads Magic's log and checks the GDS for every expected layer, and ``tests/generator.test`` shows that a failing Magic run leaves the previous views untouched. The charge-injection bench fails on a missing measure, a nonzero exit, a transient that stopped short and one that crawled, which ``tests/injection.test`` covers.
   * - A grid test with ``fmod(v, 0.005)`` rejects 0.15, and ``string is double`` accepts the empty string, ``nan``, ``inf`` and hex.
     - Sizes are checked in integer nanometres, and numbers are parsed strictly.
     - ``tests/params.test`` accepts 0.15 and rejects sizes off the grid and garbled numbers, the empty string, ``nan``, ``inf`` and hex included.
   * - The machines default ``PDK`` to another kit, and ngspice then fails to load the kit's models.
     - Every ngspice run sets ``PDK=ihp-sg13g2``.
     - The netlist step sets ``PDK=ihp-sg13g2`` for xschem, and the charge-injection bench sets it for every ngspice run.
   * - With the planted first-stage short, the flag is set before any hit.
     - The bench prints a critical charge of 0 rather than exit.
     - The bench prints 0 when the output has left its level before the hit. The fault ``first_stage_short`` is planted by ``tests/faults/first_stage_short.patch``, and the faults check of ``signoff run`` shows that it fails ``s1_threshold``.
   * - The triple-well variant also loses its isolation at large charge. The rail-side node passes the rail until its junction clamps, which turns the isolated device on (92 fC at the cold corner against 63 fC for ``sg13g2_inv_1``, on a schematic).
     - The hardening rows are set from measured data, and the immunity of the path rests on triplication rather than on one stage.
     - The hardened stage study (``make hardened-study`` at commit 5761cdf, Hardened stage study) finds the triple-well inverter at 88.6 fC at cold against 64.1 fC for ``sg13g2_inv_1``, close to the review's figures, with its weakest junction on the rail-side node ``kn``. Pending are ``flare:spec:voter_hardening``, ``flare:spec:alarm_hardening``, ``flare:spec:clear_hardening`` and ``flare:spec:path_errors``.
   * - The tail bench's 5 fF load on ``FLAG`` hides the s1 and s2 power-up tail, and the alarm latch's Liberty leaves out its wells.
     - None; Sensor cells, Limits, and Characterisation, Alarm latch measurements, say so.
     - ``flare:spec:s3_powerup_tail``; none for the Liberty

Second reading of the plan
--------------------------

A second reading of the plan and the specification found six further cases. They come from reading alone, and nothing was simulated for them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 38 24

   * - Case
     - Failing case
     - Fix
     - Pending row
   * - 1
     - The boot self-test passes dead sensors, because every flag powers up set and is already high when the test looks at it.
     - The boot clears and checks that every flag is low, pulses ``TEST`` and checks that every flag is high, then clears again to arm. The alarm to the consumer stays asserted until that last clear.
     - ``tests/block.test`` (block-1.2 and block-2.2: a sensor whose flag never rises stops the boot, on the RTL and on the routed netlist); ``block:boot_self_test`` for the triplicated armed state
   * - 2
     - The threshold rows pass when only one junction of the string detects, because the least charge over the junctions proves only the lower limit of the window.
     - An added row for each class counts the reverse-biased string junctions that a laser hit of the class maximum leaves without a flag, and allows none. The review of the change below replaced a first form of this row, which bisected the greatest charge.
     - Rows ``s1_every_junction``, ``s2_every_junction`` and ``s3_every_junction``
   * - 3
     - A clear request of the planned length gives two clear pulses, and the second erases a real alarm raised between them.
     - ``REQ`` stays high until the longer delay path has switched at the slowest corner. The blind window is stated up to the final rise of ``CLR_N``, and the review below moved its start before the fall of ``CLR_N``.
     - ``flare:spec:clear_single_pulse``
   * - 4
     - The screening run cannot rank junctions, because one run at a fixed charge tells only whether each junction upsets.
     - One junction is bisected, and every other is run at the least charge found so far. Any junction that upsets there is bisected in turn, and this repeats until none upsets.
     - ``injection::weakest`` in ``benches/injection.tcl``, with ``tests/injection.test`` finding the least charge whether the weakest junction comes first or last.
   * - 5
     - Nothing keeps the three alarm branches apart, so one shot can reach two of them.
     - Placement fixes the three pairs of latch and clear cell apart by more than the laser spot plus the collection range, and the distance is checked in the final placement.
     - ``block:branch_spacing``
   * - 6
     - A latch upset that the voter masks is never repaired, so a later hit on another branch completes a false or lost alarm.
     - The three ``Q`` outputs are routed to the controller. When they disagree for more than 4 ns, the controller requests a clear if ``ALARM_N`` is high or pulses ``TEST`` if it is low.
     - ``block:latch_repair``

Review of the sensor circuit and the alarm-path rules
-----------------------------------------------------

The sensor circuit and the rules that the second reading added were reviewed by working failing cases through them, given only the requirements and the change. Findings 1, 2 and 5 rest on ngspice runs of the reviewer's own on the schematic and extracted netlists of the cells as they then were, and the others on reading. The sensor at that time starved both sides of every stage. The fix of finding 1 was reviewed again, in the next section.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Test, run or pending row
   * - 1
     - ``flare_sensor_s1`` missed its window on the extracted netlist at every corner, with its least critical charge above the class maximum. Starving both sides of a stage with the same device cancels out, because a weaker restore also slows the next stage that must pass the pulse on, and the long restore devices lengthened the wire of the first node.
     - serious
     - Each stage is starved only on the side that holds its idle level, so the next stage switches at full strength, and each stage has one restore device instead of two. The sizes of the three classes are set with the bench.
     - Row ``s1_threshold`` and the rows of the other classes
   * - 2
     - The first form of the added maximum rows failed s2 and s3, which meet their locked windows, because a hit on the last string node must lift it well past half the supply before the ratioed latch sets. A greatest charge is also not what the bench measures, since only the three weakest junctions are bisected.
     - serious
     - The rows count the junctions that a hit of the class maximum leaves without a flag. The latch's p keeper is weaker, which lowers the set threshold. Whether the last node meets the count is decided with the bench.
     - Row ``s1_every_junction`` and the rows of the other classes
   * - 3
     - The boot self-test could not see each flag. The flags reach the controller only through the OR tree, so one live sensor among dead ones passes the check that every flag is high.
     - serious
     - The self-test drives ``TEST`` one sensor group at a time and watches the OR tree output, with a clear between groups. The block makes each sensor a group of its own, since a live sensor in a larger group would still hide a dead one.
     - ``tests/block.test`` (block-1.2 and block-2.2: one dead sensor among fifteen live ones stops the boot at its own group); ``block:boot_self_test`` for the triplicated armed state
   * - 4
     - The repair of a masked upset opened blind windows. A shot on one latch made the controller clear the sensors at a time the attacker chose, a held beam repeated the clears without limit, and the repair decision itself was not hardened.
     - serious
     - A repair never uses a clear that reaches the sensors, its attempts are bounded before an alarm, and its decision is triplicated.
     - ``block:latch_repair``
   * - 5
     - The stated blind window missed the time before ``CLR_N`` falls. A flag raised less than the qualification time before the fall is erased before ``ALARM_N`` has been low for that time.
     - serious
     - The window starts the qualification time plus the delay from a sensor to ``ALARM_N`` before the fall of ``CLR_N``, at the slowest corner.
     - ``block:blind_window``
   * - 6
     - The single-pulse row named no request length, no margin and no mismatch samples, so it could pass by construction on the nominal netlist and fail on a slower sample.
     - minor
     - The row runs on 30 mismatch samples, and the request is the controller's length with a stated margin over the longer path.
     - ``flare:spec:clear_single_pulse``
   * - 7
     - Holding the consumer's alarm until arming adds an armed state after the voter, and one upset of it would assert the alarm.
     - minor
     - The armed state is triplicated and is hit by the path bench.
     - ``block:boot_self_test``, ``flare:spec:path_errors``
   * - 8
     - The branch spacing rule gave no distance, so its check could not decide, and it left out the points that all branches share.
     - minor
     - The distance is a number in the block's configuration, and each shared point is listed with the filter or hardening that covers it.
     - ``block:branch_spacing``

The review also ran cases that held on the cells as they then were: the flags powered up set at the cold and slow corners, no flag was raised by 10 % supply steps with 50 ps edges at the cold corner, clear dominated a hit near the fall of ``CLR_N``, and a hit on the flag latch's storage node needed no less charge than the string of s1 and s2. For s3 the storage node was more sensitive than the string at the typical and slow corners, inside the class window. These runs are not part of CI. The rows ``powerup`` and ``s1_quiet`` to ``s3_quiet`` now judge the same cases in ``signoff run signoff/flare.toml``.

Review of the starved stages and the latch
------------------------------------------

The sensor after the fix above, with each stage starved on one side and a weaker latch keeper, was reviewed in the same way. All findings rest on the reviewer's ngspice runs on the extracted netlists, with mismatch samples for findings 3 and 4.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Test, run or pending row
   * - 1
     - A hit on ``qb`` erased a set flag with less charge than the s3 class maximum, because the weaker keeper also held ``qb`` low in the set state. No row hit the set state.
     - serious
     - The n keeper is strong and reaches VSS through a device of its own gated by ``CLR_N``, so a clear does not fight it. Added rows count the junctions whose hit of the class maximum erases a set flag.
     - Row ``s1_flag_kept`` and the rows of the other classes
   * - 2
     - The last string node misses a hit of the class maximum in all three classes, because its n restore device, as large as the p restore device of the first node, is about twice as strong.
     - serious
     - The n restore devices have a length of their own (``restore_n_l``), and s1 mirrors its restore devices from a bias branch. Both changes were reviewed again, in the last section.
     - Row ``s1_every_junction`` and the rows of the other classes
   * - 3
     - The s1 threshold sits on its upper limit, and about a third of 30 mismatch samples at the typical corner were above it.
     - minor
     - s1 mirrors its restore devices from a bias branch and sits near the middle of its window.
     - Row ``s1_threshold_mc``
   * - 4
     - In s3 a hit on the latch's ``qb`` with the flag clear set the flag with less charge than any string junction at the slow corner, just above the class minimum, while the rows speak of the string's junctions only.
     - minor
     - The bench hits every junction of the cell, latch included. ``qcrit_fc`` takes the string's junctions, as the rows say, and ``qcrit_cell_fc`` every junction.
     - ``threshold_s3`` in ``signoff/flare.toml``
   * - 5
     - With ``TEST`` high the flag is set before any hit, so a bench that used that state would report a critical charge of 0, and with ``CLR_N`` also low every junction would count as missed.
     - minor
     - The bench uses ``TEST`` low and ``CLR_N`` high, with the flag clear and set, and lists the other states as not used.
     - the sensor family in ``benches/families.tcl``

Cases that held in this review: the flags powered up set over a range of supply ramps, no flag was raised or lost under the quiet rows' supply steps, and the spread of the least charge over 30 samples stayed well inside the specification's limit. A short ``TEST`` pulse set the flag, and the shortest one and the time after ``TEST`` falls before a clear holds differ by corner. These are the minimum pulse width and recovery that the characteriser states. The reviewer's decks are not kept in the project and these runs are not part of CI, so the figures stand in no document here.


Review of the mirrored restore devices
--------------------------------------

The mirror mode of the restore devices, the length of the n restore devices and the parameter sets as they then were were reviewed by working failing cases through them, given only the requirements and the change. The reviewer wrote its own decks on the extracted netlists of the three cells and ran them at the three corners, with mismatch samples where a finding says so. Those decks are not kept in the project, so the figures below are the reviewer's and name no run here. Each finding names the project's own test or row that now judges it. The reviewer did not try the Metal2 lines in DRC, LVS, the LEF or routing, strings of more than two stages, the class rows on mismatch samples at the slow and cold corners, or the comparison with the kit's cells. The change of s2's ``restore_n_l`` to 5.00 um (finding 7) and the rows added for findings 1 and 2 came after the review and were not put to a reviewer.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Test, run or pending row
   * - 1
     - The flag did not power up set on a few mismatch samples at the cold corner with a 10 us ramp, in every class: 2, 1 and 1 of 100 samples of s1, s2 and s3. The latch's storage nodes sit near half the supply until the supply reaches about 0.65 V, after the string has settled, so mismatch decides the state. The latch is the same in every class, so the change did not cause this.
     - serious
     - None yet. A weaker feedback n device, tried outside CI with the reviewer's power-up deck on an edited copy of each extracted netlist, which are not kept, made nearly every sample power up clear, so the skew needs a design of its own. The block's boot sequence pulses ``TEST`` before it relies on any flag, and a ``TEST`` pulse of 100 ps set every cell at every corner in the review.
     - Rows ``s1_powerup_tail``, ``s2_powerup_tail`` and ``s3_powerup_tail`` run ``benches/powerup_tail.tcl`` on 100 samples at the cold corner. ``flare:spec:s3_powerup_tail`` is pending.
   * - 2
     - An ion hit on the p diffusion of ``qb`` erases a set flag with less charge than the s3 maximum: 10.6 fC at typ and 8.3 fC at slow, against 16 fC. In s2 the slow corner is within 4 % of its maximum. Laser hits need 21 fC or more. A wider n keeper and a weaker feedback n device, tried outside CI with the charge-injection bench on edited copies of the extracted s3 netlist, which are not kept, did not help, because the 50 ps pulse lifts ``qb`` above the supply before any keeper acts.
     - serious
     - None yet. The flag is safe once the alarm latches have taken it, so the erase matters only for a second hit within the capture time. A hardened flag latch belongs to the hardened-stage work.
     - Rows ``s1_flag_kept_ion``, ``s2_flag_kept_ion`` and ``s3_flag_kept_ion`` count the junctions whose ion hit of the class maximum erases a set flag. ``flare:spec:s3_flag_kept_ion`` is pending.
   * - 3
     - The junctions of the bias branch never flag. They are reverse-biased by 0.40 V to 0.61 V, and a hit only moves the bias for 3 ns to 13 ns.
     - minor
     - They are no string junctions, so the rows leave them out, as they leave out the flag driver. ``doc/sensor.rst`` says so.
     - the ``--string`` patterns of the threshold benches
   * - 4
     - One laser spot that covers the n diffusion of ``bias_p`` and the first node together raises the first node's threshold. With twice the node's charge on ``bias_p`` it needs 5.5 fC at typ, above the s1 maximum.
     - minor
     - None yet. The same hit also pulls ``bias_n`` down, which makes the second node more sensitive, but no run has tried a spot over both nodes and the branch. Decoupling on the bias nets would limit the excursion.
     - ``sensor:bias_spot``
   * - 5
     - After a ``TEST`` pulse, s1 needs up to 6 ns at the cold corner, and 14 ns at 0.972 V, before a clear holds, because its mirrored restore devices are slow to bring the string back.
     - minor
     - The Liberty view states it as the removal of ``CLR_N`` after ``TEST`` falls, up to 8.81 ns for s1 at the cold corner in the Liberty written for commit e2fc57a, and the Verilog models carry it as ``$removal``. The boot sequence must wait for it.
     - ``tests/liberty_check.test``, ``block:boot_self_test``
   * - 6
     - The bias branch of s1 draws a static current of about 0.94 uA at typ, where the rail-mode cells leak under 1 nA.
     - minor
     - The Liberty view states the leakage of each state, 1.13 uW for s1 at typ in the Liberty written for commit e2fc57a, and a block sizes its sensor count with it.
     - signoff's ``arcs`` check (leakage), ``reports/kit_comparison.md``
   * - 7
     - The even node of s2 needed 7.07 fC at typ and up to 7.52 fC over 30 samples, within 6 % of the 8.0 fC maximum, because its n restore device had the p device's length.
     - minor
     - ``restore_n_l`` of s2 is 5.00 um.
     - Row ``s2_every_junction``
   * - 8
     - A mismatch seed placed on the first line of a deck is read as the title and ignored, so every run of a bisection draws a new sample.
     - minor
     - The bench's decks start with a title line and include the header after it, and the spread study found the 30 samples of the sign-off again.
     - ``injection::simulate`` in ``benches/injection.tcl``, ``make spread-study``

Cases that held in the review: every string junction flagged at its class maximum at every corner, the three classes kept their windows over 30 samples at typ, the bias branch still drew 49 nA at the cold corner and 0.90 V, where s1 needed 1.33 fC, supply steps of 10 % raised no flag, also on 30 samples of s1, a ``TEST`` pulse of 100 ps set every cell, and a clear held against ``TEST``.


Review of the hardened cells
----------------------------

The change that gave the hardened cells their physical form (the double-height row cell, its well rules, the well faults, the block's placement of hardened cells, and CI on two cores) was reviewed by one reviewer given only the requirements and the plan. The reviewer read the plan, the kit's deck and rule values and the ``sg13g2_dfrbp_1`` netlist, scanned the NWell and Activ extents of the kit's cells, ran the kit's deck on a three-case probe and ran ngspice hits on ``sg13g2_inv_1`` driving ``REQ``. Those runs are not kept in the project, so their figures name no run here.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Test, run or pending row
   * - 11
     - The CI budget does not fit 60 minutes on two cores. At about 1 core-second a transient, caps of 12,000 bench and 4,000 characterisation transients need about 130 minutes on two cores before views, tests and the block.
     - serious
     - CI must end within 60 minutes on eight cores and 100 on two. The caps become 6,000 bench and 5,000 characterisation transients, and the stage budgets are given in two-core minutes.
     - Every bench prints its transient count, and every landing gives its CI time on eight and on two cores. The last landing before the hardened cells took 931 s on eight cores (commit 797fca6) and 2258 s on two (commit 99f620f).
   * - 12
     - One hit clears all three latches through a shared ``REQ``. A hit on the kit inverter that drives ``REQ`` into 40 fF keeps it high for 1.28 ns (typ) and 1.70 ns (slow) at 1 pC and 2.64 ns at slow at 10 pC, so a filter of 2.0 ns passes all three clear cells at once.
     - serious
     - Each clear cell takes its own copy of the triplicated register as its ``REQ``, with no shared driver, and the filter time stays above 2.7 ns at every corner.
     - ``flare:spec:path_errors``, ``flare:spec:clear_filter``, and ``block:boot_self_test`` for the register that is still single
   * - 13
     - The three-path clear cell gives two clear pulses. With delays d and 2d, ``CLR_N`` is low on [d, T] and again on [2d, T + d] for every request T between d and 2d, and the second pulse erases an alarm raised between them.
     - serious
     - The clear cell becomes ``CLR_N = !(REQ & REQ_d)``, one pulse from d to T.
     - ``flare:spec:clear_single_pulse``, ``flare:spec:clear_filter``, ``cells:flare_clear_1``, ``faults:clear_path_short``
   * - 14
     - Neither the kit's deck nor the planned check sees NBL.e or NBL.f. An N+ Activ 0.70 um from ``nBuLay`` is flagged alone but not once Metal1 joins it to ``VDD`` through a channel, and an ``nBuLay`` 0.5 um from the side beside ``sg13g2_o21ai_1`` would pass cells, arrays and block.
     - serious
     - The well-spacing check measures NBL.e and NBL.f with the channels cut, distances to neighbours come from the worst kit cell, and the fault ``nbulay_edge`` plants the case.
     - ``checks/well_spacing.py`` in ``make wells`` on the cell and its arrays, and ``tests/well_spacing.test``, where a well and an N+ Activ joined only through a transistor read as two nets and are flagged. The faults ``nbulay_edge`` (NBL.e 0.610 um beside ``sg13g2_o21ai_1``) and ``island_merge`` fail ``make wells`` in signoff's faults check.
   * - 15
     - The boot self-test cannot fail, because every flag powers up set and a dead sensor reads high at a self-test held before any clear.
     - serious
     - The boot sequence is power-up, clear, a self-test in which each flag must be seen rising from clear, then the arming clear.
     - ``tests/block.test`` (block-1.2 and block-2.2: a sensor whose flag never rises stops the boot, on the RTL and on the routed netlist)

.. list-table::
   :header-rows: 1
   :widths: 36 34 30

   * - Minor finding
     - Fix
     - Test, run or pending row
   * - The ``island_merge`` fault targeted a unit test on fixtures, which cannot fail, and no row carries the well-spacing figure.
     - Both well faults target the check on the rebuilt cells and arrays in ``make check``.
     - the ``[[fault]]`` entries ``island_merge`` and ``nbulay_edge``, whose command is ``make wells``
   * - NBL.b is a rule within one net, which the deck already checks, not one between different nets.
     - The check reports NBL.b within one net, the generated ``nBuLay`` included.
     - ``tests/well_spacing.test``
   * - The template's kit NWell is that of ``sg13g2_inv_1``, but ``sg13g2_dlhq_1`` and ``sg13g2_slgcp_1`` reach 0.30 um past the side and ``sg13g2_dlhq_1`` starts at y = 1.595 um.
     - Distances to neighbours come from the worst kit cell.
     - ``kit_nwell_side``, ``kit_nwell_low`` and ``kit_nactiv_side`` in ``generator/rules.tcl``. A scan of every kit cell's GDS for the arrays found no NWell past 0.30 um, none lower than 1.595 um, and no N+ Activ nearer a side than 0.11 um. The arrays place ``sg13g2_dlhq_1``, ``sg13g2_slgcp_1`` and ``sg13g2_o21ai_1`` beside the cell in both orientations.
   * - A shared ``nBuLay`` for the loop and the output stage contradicts the rule that no diffusion joins the two sides, and the bench models an ``nBuLay`` as one ideal node.
     - The output stage has an ``nBuLay`` of its own, at least 1.5 um from the loop's.
     - ``flare_alarm_1`` as drawn (Hardened cells, Form). The back-generation bench that models each ``nBuLay`` as its own node is ``flare:spec:alarm_backgen``.
   * - The first clear cell also clears every flag, so a hit on it leaves a standing alarm held by the latches alone.
     - Stated in the events of the alarm path.
     - ``flare:spec:path_errors``
   * - The hardening rows compare with unit-drive kit cells and can pass on size alone.
     - Each hardened cell's report also gives the kit cell of nearest area or drive.
     - ``flare:spec:alarm_hardening``, ``flare:spec:voter_hardening``, ``flare:spec:clear_hardening``
   * - The customer names the bulk n-well inverter for the alarm path, and the plan builds triple-well.
     - The departure is stated with the study's figures, and the bulk inverter is built as a library cell.
     - Hardened stage; the bulk inverter of a later release stands under ``flare:spec:hardened_swing``
   * - A latch upset in the cleared state stays until the next clear, so two hits at any interval give a false alarm.
     - Carried by the latch repair rule.
     - ``block:latch_repair``


Review of the drawn hardened cells
----------------------------------

The form in which the generator draws the hardened cells, as ``flare_alarm_1`` was first drawn, was reviewed by one reviewer given only the requirements and the change. The reviewer built arrays of its own with every kit cell and sensor beside the latch, ran the kit's deck and the well-spacing check on them, placed and routed the latch with the platform's power grid in OpenROAD, extracted it in Magic and ran ngspice power-up ramps on it. Those runs are not kept in the project, so their figures are the reviewer's and name no run here. The cell then crossed the ``VSS`` rail on Metal2 and joined its ``VDD`` rails with a Metal2 column.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Test, run or pending row
   * - 16
     - The platform's power grid shorts ``VSS`` to the cell's Metal2. Seven Metal2 columns crossed the ``VSS`` rail. The grid drops a via stack wherever a stripe crosses a rail, with a Metal2 pad 0.29 um tall that ignores the cell's obstructions, and in the reviewer's block one such pad lay on the first stage's ``kn`` column.
     - serious
     - ``kp`` and ``kn`` cross the ``VSS`` rail on poly, and the ``VDD`` rails meet on a poly column, so no Metal2 comes within 0.355 um of a rail's centre line (Hardened cells, Form).
     - ``tests/hardened_layout.test`` (8.1 to 8.5, the last on the built latch), and signoff's routed check on the tamper monitor, which holds three latches.
   * - 17
     - OpenROAD places the cell on the wrong rows. In R0 the cell has ``VDD`` at its lower edge, but the platform's R0 rows have ``VSS`` there, and global and detailed placement left a latch on such a row with ``check_placement`` silent.
     - serious
     - The block fixes the hardened cells with its placement script on flipped rows only, as it fixes the sensors, and checks that each one's lower edge lies on a ``VDD`` line. The cell's document states the rule.
     - ``block/place_alarms.tcl`` in ``make block``, and ``tests/block.test`` (7.8 to 7.23, a latch on a normal row among them)
   * - 18
     - The latch powered up cleared at the slow corner (ss, 1.08 V, 125 C) on ramps of 10 us and longer, whatever the length of the first stage's p devices from 0.13 um to 0.50 um. It powered up set on ramps of 1 us or less and at typ and cold.
     - serious
     - On a slow ramp the loop decides near 0.1 V on leakage, and in the kit's slow models a p device of 0.2 um to 0.6 um leaks more than one of 0.13 um, while a longer n device leaks more. Lengthening the first stage's p devices set the latch only from 0.80 um on, and 1.50 um held 200 samples at the slow corner on a 10 ms ramp but made the clear 4.07 ns at typ. The first stage's series n devices on its ``store & CLR_N`` paths are 0.225 um long instead (``skew_n_l``), and its p devices are at the kit minimum. On the schematic, nominal, lengths from 0.145 um to 0.305 um set the latch on both ramps at every corner in the power-up deck, and 0.225 um is their middle; 0.140 um fails the slow ramp at typ and slow. The deck's failure of the 1 ns ramp at typ from 0.310 um comes from its coarse time step over that ramp: with the step held to 5 ps the latch sets up to 0.395 um. Over mismatch at the slow corner, samples fail at 0.150 um on the 10 ms ramp and from 0.325 um on the 1 ns ramp with the short step. At 0.225 um, 100 samples of the tail bench at typ, slow and cold and 200 samples at slow on the 10 ms ramp all set. These sizing runs were made on the schematic and are not kept in the project.
     - ``powerup`` (the extracted latch on a 1 ns and a 10 ms ramp at every corner) and ``alarm_powerup_tail`` (100 samples on a 10 us ramp at cold)
   * - 19
     - The well-spacing check passes merged wells. A floating NWell overlapping an island by 0.3 um, or a ``VDD`` NWell reaching onto one, is not a space, and once merged the island shares the other well's net.
     - serious
     - The check traces nets a second time without the wells and reports every well or ``nBuLay`` region that holds ties of two nets (``NW.merge``) or none (``NW.float``).
     - ``tests/well_spacing.test`` (8.1 to 8.14). The reviewer's own case, a floating NWell whose only tie after merging is the island's, still passes (8.6, a listed miss), because the merged region cannot be told from an island drawn that large.
   * - 20
     - The netlists that the power-up and back-generation benches use have no well junctions. The kit's diode models give 10 fF to 16 fF for each p-well and island. Adding them changed no power-up outcome in the reviewer's runs.
     - minor
     - The benches take each well's junction from the drawn layout.
     - ``hits_alarm`` and ``backgen_alarm``, which read each island's and p-well's area and perimeter from the latch's GDS (``benches/well_junctions.py``, ``tests/well_junctions.test``); the power-up benches still run without well junctions
   * - 21
     - The loop's two p-wells share one bar of ring NWell at the 0.62 um minimum, so one spot on the bar reaches both loop stages' isolated wells.
     - minor
     - The bar stays, because each hole keeps its own ring and the architecture lets the loop share its ``nBuLay``. The hit bench treats the shared ``nBuLay`` as one node and hits the bar. As built, the ring and ``nBuLay`` are ``VDD``, so a spot on the bar is modelled as a hit on both loop p-wells at once, each with the full charge.
     - ``alarm_hardening`` (the pair ``first_kn/well+second_kn/well`` of ``hits_alarm``, not among the three weakest at any corner)
   * - 22
     - The master and slave sides sit at the rule minimum. The second stage's island and the output stage's were 1.80 um apart, and in a block the ``nBuLay`` that the deck generates under the upper NWell runs under both sides.
     - minor
     - The islands of a mirrored stage and the next stage are now 2.00 um apart. The back-generation bench also hits the two sides' junctions together. As built, the pair is hit by the critical-charge bench instead, because a 10 mA pulse on a loop junction flips the loop by itself and says nothing of back-generation.
     - ``alarm_hardening`` (the pair ``second_kp/well+output_kp/well`` of ``hits_alarm``) and ``alarm_backgen``
   * - 23
     - The architecture asks to keep every merged ``VDD`` NWell region under 2.99 um or to merge the drawn ``nBuLay`` with the generated one. The upper NWell with a flipped row above is 4.06 um tall.
     - minor
     - The rule that sentence protects holds: the generated ``nBuLay`` keeps NBL.b from the drawn one.
     - ``make wells`` (Hardened cells, Abutment arrays)
   * - 24
     - ``VSS`` ties are left out where the wells do not need the room. The gap between each island and its p-well leaves 1.39 um for a tie.
     - minor
     - None. That gap holds the output's crossing, the ``kn`` crossing and the output pin, and a tie would widen it. LU.b holds with the farthest n diffusion 6.76 um from a tie in the reviewer's run.
     - the kit's deck on the cell and its arrays (LU.b)
   * - 25
     - Only three vertical Metal2 tracks cross the cell, and the ``Q`` square could not hold a router's Via1 because the ``kn`` column was 0.15 um from it.
     - minor
     - The output pin sits on the output's Metal1 crossing where a Via1's Metal2 keeps M2.b from every Metal2 of the cell.
     - signoff's routed check on the tamper monitor, whose router reaches ``Q`` of three latches
   * - 26
     - The Metal2 column that joined the ``VDD`` rails reached 0.145 um past the cell's outline.
     - minor
     - The rails meet on poly inside the outline.
     - ``tests/hardened_layout.test`` (8.5)

Cases that held in this review: every one of the kit's 84 cells and the three sensors beside the latch at both heights and in both mirrors, with mixed rows above and below, under the kit's deck and the well-spacing check; latch-up distances; the kit's antenna deck on the cell; the LEF's metal against the GDS; and a routed probe that reached ``SET``, ``CLR_N`` and ``Q``.
