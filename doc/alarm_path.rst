Alarm path
==========

Of the alarm path, only the OR tree and the three alarm latches are built so far, in the tamper monitor block (Tamper monitor block, Alarm register). This page describes the path as the project will build it.

Design
------

Every sensor ``FLAG`` feeds an OR tree of kit cells. The tree output drives ``SET`` of three ``flare_alarm_1`` latches, and ``flare_voter_1`` votes their ``Q`` outputs into the block's active-low ``ALARM_N``. Each latch is cleared by its own ``flare_clear_1``, so no single junction drives the clear of more than one latch. The three clear cells share the controller's ``REQ``, which comes from a triplicated register, and the first of them also clears the sensors. ``ALARM_N`` and ``CLR_N`` idle high, which is the stronger state of a hardened stage.

.. list-table::
   :header-rows: 1
   :widths: 14 26 40 20

   * - Signal
     - Driven by
     - Drives
     - Idle level
   * - ``FLAG``
     - each sensor
     - the OR tree
     - low
   * - ``SET``
     - the OR tree
     - the three ``flare_alarm_1``
     - low
   * - ``Q``
     - each ``flare_alarm_1``
     - ``flare_voter_1``
     - low
   * - ``ALARM_N``
     - ``flare_voter_1``
     - the consumer
     - high
   * - ``REQ``
     - triplicated register of the controller
     - the three ``flare_clear_1``
     - low
   * - ``CLR_N``
     - each ``flare_clear_1``
     - its own latch, and for the first clear cell also every sensor
     - high
   * - ``TEST``
     - self-test logic of the block
     - every sensor
     - low

Every alarm latch powers up set, and every flag but a few mismatch samples, so ``ALARM_N`` is asserted from power-up until the clear that arms the monitor. A ``TEST`` pulse longer than the string's minimum pulse width sets the flag of its sensor. A self-test during operation therefore raises a real alarm and must be followed by a clear.

The qualification time of ``ALARM_N`` is 4 ns. The consumer qualifies ``ALARM_N`` over at least this time, by two samples of its clock or an equivalent filter, and this is part of the block's interface. A false alarm is two or more latches set with no sensor event, or ``ALARM_N`` low for the qualification time or longer with no sensor event. A lost alarm is two or more latches cleared without a clear request, or ``ALARM_N`` high for the qualification time or longer while the alarm stands. A hit on the OR tree or on a flag wire driver counts as a detection, because those cells lie in the sensor field.

Events
------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Event
     - Result
   * - hit on any sensor above its threshold
     - ``FLAG`` rises and stays, all three latches set, and ``ALARM_N`` falls and stays low
   * - hit on one alarm latch
     - at most that latch changes, and the voter masks it
   * - hit on one clear cell
     - at most its own latch clears, and the voter masks it
   * - hit on the voter
     - ``ALARM_N`` may move for less than the qualification time, and the latches keep their state
   * - request shorter than the clear filter
     - no clear
   * - ``SET`` high and ``CLR_N`` low together
     - the alarm stays set, because the latch is set dominant
   * - ``TEST`` pulse
     - the string carries the pulse to the flag, which shows that the sensor is alive

Boot sequence
-------------

The flags reach the controller only through the OR tree, which is high when any one flag is high. The self-test therefore drives ``TEST`` of one sensor group at a time, and the boot controller runs the following steps in this order:

1. Clear, and check that the OR tree output is low, which shows every flag low.
2. For each group in turn, pulse its ``TEST`` and check that the OR tree output rises, then clear and check that it is low again.
3. Clear again to arm the monitor.

The first clear is needed because a flag powers up set, so a dead sensor would pass a self-test that only looks for a high flag. A group is as small as the block's self-test wiring allows, and a dead sensor is found down to its group. The controller holds the alarm to the consumer asserted from power-up until the arming clear. This armed state is triplicated like ``REQ``, and the path bench hits it like every other junction of the alarm path, so one upset of it can neither assert nor release the consumer's alarm.

Clear request
-------------

The controller must hold ``REQ`` high until the longer delay path of ``flare_clear_1`` has switched at the slowest corner and on every mismatch sample, with a stated margin. A request that ends earlier but after the filter time lets ``CLR_N`` rise and fall again when the longer path catches up, and this second clear pulse erases an alarm raised between the two. The request must not be longer than this, because the sensors are blind while ``CLR_N`` is low.

The blind window begins before ``CLR_N`` falls. A flag raised shortly before the clear is erased before ``ALARM_N`` has been low for the qualification time, so the window starts the qualification time plus the delay from a sensor to ``ALARM_N`` before the fall of ``CLR_N``, with the delays at the slowest corner. It ends at the final rise of ``CLR_N``. The datasheet states the window so.

Placement of the branches
-------------------------

A branch is one ``flare_alarm_1`` with its own ``flare_clear_1``. The placement must fix the three branches apart by a distance given as a number in the block's configuration, greater than the laser spot plus the collection range, so that one shot reaches at most one branch. The distance is checked on the final placement of the block. The points that all branches share are the ``REQ`` drivers, the tree that carries the first clear cell's ``CLR_N`` to the sensors, and the controller's comparison of the ``Q`` outputs. Each of them is listed in the block's documentation with the filter or hardening that keeps one hit on it from clearing or setting more than one latch.

Repair of a masked upset
------------------------

The three ``Q`` outputs are also routed to the controller. When they disagree for longer than the qualification time, one latch has been upset and the voter is masking it, and a later hit on another branch would then complete a false or lost alarm. The controller repairs the latch under three rules:

- A repair never uses a clear that reaches the sensors, because a latch hit would otherwise open a blind window at a time the attacker chooses. It clears only the disagreeing latch, or it pulses ``TEST`` when ``ALARM_N`` is low, which sets every latch again through the sensors and the OR tree.
- The attempts are bounded. A latch that still disagrees after them, for example under a held beam, leads to an alarm.
- The repair decision is triplicated like ``REQ``.

The first clear cell also clears the sensors, so a repair of the first latch needs a clear output of that cell which does not reach them. How the cell provides it is decided with the clear cell.
