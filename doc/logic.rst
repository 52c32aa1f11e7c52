Logic
=====

The logic runs on ``ref_clk``. The tracker and its modulator are built in
``rtl/ascilo_tracker.sv``. The sequencer, counter, lock detector and registers are not built
yet, and stand in ``signoff/pending``. The rules they must follow are given here so that the
cases found in review are designed in from the start.

Tracker
-------

The tracker integrates the sense flop's sign into a fine code with 8 fractional bits. A sign of
1 (ring fast) moves the code down. A first-order sigma-delta modulator, whose residue leaks by
11/16 a cycle, gives the 7-bit code once per reference cycle.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Meaning
   * - ``STEP_SETTLE``
     - 128
     - first increment, 1/2 LSB a reference cycle
   * - ``STEP_TRACK``
     - 2
     - tracking increment, 1/128 LSB a reference cycle, reached after 6 sign changes
   * - ``PROP_SETTLE``
     - 64
     - proportional step of 1/4 LSB against the sign while settling
   * - ``RUN_GEAR_UP``
     - 24
     - equal signs in a row after which the increment doubles again

The increment halves at every sign change. One LSB is about 7.4 ps of drift a reference cycle
at N = 10, so the tracking increment moves the drift by 0.06 ps a cycle. The sign is taken on
the falling edge of ``ref_clk``, half a period after the sense flop decides.

Sequencer and lock detector
---------------------------

These rules apply when the blocks are built.

* The 16-cycle sign-occupancy test only declares lock. Once locked, lost is raised on signs
  only after 256 equal signs in a row, because ring noise at the budgeted level makes a slot of
  16 equal signs likely every few tens of microseconds at an injection strength of 0.3.
* In fallback the counter keeps counting in 64-cycle windows and steps the fine code by the
  sign of the count error. Only saturation of the fine code restarts the search, so supply or
  temperature drift does not restart the part.
* After the fine search, a result within 8 codes of either end of the fine range also tries the
  neighbour band, and the better-centred result is kept. A result at 0 or 127 moves one band and
  repeats the search once, and failure is flagged only when coarse code 0 or 31 also saturates.
* Any write to ``n10`` or ``inj_en`` restarts from reset and clears locked.

The loop bench's own preset search applies the neighbour-band rule in Python.
