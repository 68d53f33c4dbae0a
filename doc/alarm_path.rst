Alarm path
==========

None of the alarm path is built yet, and this page describes it as the project will build it.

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

Every flag and every alarm latch powers up set, so ``ALARM_N`` is asserted from power-up until the clear that arms the monitor. A ``TEST`` pulse longer than the string's minimum pulse width sets the flag of its sensor. A self-test during operation therefore raises a real alarm and must be followed by a clear.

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

The boot controller must run the following steps in this order:

1. Clear, and check that every flag is low.
2. Pulse ``TEST``, and check that every flag is high.
3. Clear again to arm the monitor.

The first clear is needed because every flag powers up set, so a dead sensor would pass a self-test that only looks for a high flag. The controller holds the alarm to the consumer asserted from power-up until the arming clear, although the first clear releases ``ALARM_N`` of the voter.

Clear request
-------------

The controller must hold ``REQ`` high until the longer delay path of ``flare_clear_1`` has switched at the slowest corner. A request that ends earlier but after the filter time lets ``CLR_N`` rise and fall again when the longer path catches up, and this second clear pulse erases an alarm raised between the two. The request must not be longer than this, because the sensors are blind while ``CLR_N`` is low. The datasheet states the blind window from the fall of ``CLR_N`` to its final rise.

Placement of the branches
-------------------------

A branch is one ``flare_alarm_1`` with its own ``flare_clear_1``. The placement must fix the three branches apart by more than the laser spot plus the collection range, so that one shot reaches at most one branch. The distance is checked on the final placement of the block.

Repair of a masked upset
------------------------

The three ``Q`` outputs are also routed to the controller. When they disagree for longer than the qualification time, one latch has been upset and the voter is masking it, and a later hit on another branch would then complete a false or lost alarm. The controller must repair the latch. It requests a clear if ``ALARM_N`` is high, and it pulses ``TEST`` if ``ALARM_N`` is low, which sets every latch again through the sensors and the OR tree.
