Design review
=============

The plan was reviewed before any circuit existed, and again by a second reading of the plan
and the specification. Each finding below gives the failing case, its severity, the fix, and
the test or run that covers it. A run that does not exist yet is marked *not yet run*.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A NAND window used as a hold sets the edge fully inside the window and not at all
       outside it, so the injection strength is 1 or 0 and the tracking bandwidth and sense
       decisions fail.
     - serious
     - The injection stage has a ring branch and a weaker reference branch, and the window
       only enables the reference branch. The branch ratio sets the injection strength.
     - The ``injection`` bench (phase-transfer map and ``beta``), run at tt only: 0.363, one
       stable point, monotonic over 200 ps. Rows ``lock_typical`` and ``lock_corners``: run,
       not met (see the note on the loop's unsettled tracker). Rows ``track_bw`` and
       ``model_phase_step``: not yet run.
   * - 2
     - An integer tracker dithers between two codes and swings the phase by one LSB's drift
       divided by the injection strength (26 ps at 0.3).
     - serious
     - 8 fractional bits and a first-order sigma-delta modulator, with a settling increment
       and a tracking increment.
     - ``tests/test_tracker.py`` (cycle model at injection strength 0.25 and 0.45: swing
       7.4 ps peak to peak). Rows ``det_jitter`` and ``ref_spur`` in the ``loop`` bench: run, not
       measured, since no loop run settled.
   * - 3
     - The coarse search can leave the target beyond the fine bank's reach, with no failure
       flag and an endless restart.
     - serious
     - A saturated fine search moves one band that way and repeats once; failure is flagged
       only at coarse code 0 or 31.
     - Logic bench: not yet run (the sequencer is not built yet). The ``loop`` bench's own
       preset search applies the same neighbour-band rule.
   * - 4
     - An 8 LSB control-word step settles outside the characterised map, so no linear model
       agrees with the transistors.
     - serious
     - The agreement bench uses a 2 LSB step.
     - Row ``model_word_step``: not yet run.
   * - 5
     - The frequency plan's numbers contradicted each other and left too little range above
       1.0 GHz for the loss after extraction.
     - serious
     - A constant-gm reference holds the fixed-code spread, typical bands span 0.60 to
       1.52 GHz, fine range 9.4 %, step 0.074 %.
     - The ``tuning`` bench at every corner (``f_high_ghz`` printed; schematic target
       1.25 GHz). Rows ``range_low``, ``range_high``, ``band_overlap``, ``fine_step``.
   * - 6
     - Mode changes left a wrong frequency flagged as locked, and fallback never locked.
     - serious
     - A write to n10 or inj_en restarts from reset, the sense flop runs in fallback, and
       locked comes from the count in fallback.
     - Logic bench: not yet run. The injection pulse bench checks that ``edge`` runs with
       ``en`` low.
   * - 7
     - The noise budget used the typical injection strength.
     - costs margin
     - The injection strength is held at 0.25 or more at every corner and the budget is
       taken at 0.25.
     - Rows ``int_jitter`` and ``track_bw``: not yet run. ``beta`` from the ``injection``
       bench.
   * - 8
     - The agreement bench was under-budgeted in CI time.
     - costs margin
     - CI budget of 20 to 35 minutes, faults aimed at short benches.
     - The sign-off run's duration, printed by ``.ci/run``.

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - Ring noise makes neighbouring sense decisions agree often enough that a 16-cycle slot
       with one sign only appears every few tens of microseconds, so a healthy lock would be
       dropped.
     - serious
     - The slot test only declares lock. Lost is raised on signs only after a long run of
       equal ones.
     - Lock detector and a long model run with the budgeted noise: not built yet. The rule is
       in the logic reference (Sequencer and lock detector).
   * - 10
     - In fallback nothing updates the fine code, so drift of 0.4 % raises lost and the
       sequencer restarts repeatedly.
     - serious
     - In fallback the count over 64-cycle windows steps the fine code by its sign, and only
       saturation restarts.
     - Logic bench drift case: not built yet. The rule is in the logic reference.
   * - 11
     - With a tracking increment of 1/256 LSB a short loop run ends before the tracker has
       acted, so jitter is measured from the preset code, and a swapped sense polarity
       passes too.
     - serious
     - The tracker has a stated settling increment. The loop run starts 3 LSB off and
       measures jitter and spur only after the code is stationary and both signs occur.
     - The ``loop`` bench (settling cycle and sign counts printed, jitter and spur only after
       30 settled cycles), and the swapped-polarity case of ``tests/test_tracker.py``. No loop
       run has settled yet.
   * - 12
     - A fine search that ends a few codes from the end of its range is accepted, and the
       modulator then reaches code 127 and raises lost.
     - serious
     - The neighbour band is also tried when the fine search ends within a few codes of
       either end, and the better-centred result is kept.
     - Logic bench: not built yet. The rule is in the logic reference, and the ``loop``
       bench's preset search applies it.
