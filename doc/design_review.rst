Design review
=============

The plan was reviewed before any circuit existed, and the replica sense was reviewed again when
it replaced the first loop's sense. A third set of cases, found while the logic's rules were
written, follows them, then the first full loop, the calibrated loop and the change that the
calibrated loop's findings asked for. Each row gives the failing case, its severity, the fix or
the reason for none, and the test or run that covers it. A run that does not exist yet is marked
*not yet run*. The sign-off run is
``signoff run signoff/ascilo.toml``, and its figures are in the README.

Findings on the plan
--------------------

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
     - The ``injection`` bench at both N and every corner (map, ``beta``, ``hold_ps``, one
       stable point, monotonic over 200 ps), with rows ``injection_beta`` and
       ``injection_hold``. Rows ``lock_typical``, ``lock_corners``, ``track_bw`` and
       ``model_phase_step``.
   * - 2
     - An integer tracker dithers between two codes and swings the phase by one LSB's drift
       divided by the injection strength (26 ps at 0.3).
     - serious
     - 8 fractional bits and a first-order sigma-delta modulator, with a settling increment
       and a tracking increment.
     - The logic bench's ``swing_beta025`` and ``swing_beta045`` cases and
       ``tests/test_tracker.py``. Rows ``det_jitter`` and ``ref_spur`` of the ``loop`` bench.
   * - 3
     - The coarse search can leave the target beyond the fine bank's reach, with no failure
       flag and an endless restart.
     - serious
     - A saturated fine search, or one that ends within 8 codes of either end, moves one band
       that way and repeats once; failure is flagged only at coarse code 0 or 31.
     - The logic bench's ``wide_step``, ``near_band_end``, ``target_above_bands`` and
       ``target_below_bands`` cases; row ``lock_time``.
   * - 4
     - An 8 LSB control-word step settles outside the characterised map, so no linear model
       agrees with the transistors.
     - serious
     - The agreement bench uses a 2 LSB step.
     - Row ``model_word_step``.
   * - 5
     - The frequency plan's numbers contradicted each other and left too little range above
       1.0 GHz for the loss after extraction.
     - serious
     - A constant-gm reference holds the fixed-code spread; the fine range and step follow
       from the largest coarse step.
     - The ``tuning`` bench at every corner (``f_high_ghz`` printed; schematic target
       1.25 GHz). Rows ``range_low``, ``range_high``, ``band_overlap``, ``fine_step``.
   * - 6
     - Mode changes left a wrong frequency flagged as locked, and fallback never locked.
     - serious
     - A write to n10 or inj_en restarts from reset, the sense flop runs in fallback, and
       locked comes from the count in fallback.
     - The logic bench's ``write_n_while_locked``, ``write_mode_while_locked``,
       ``fallback_and_back`` and ``wrong_n`` cases.
   * - 7
     - The noise budget used the typical injection strength.
     - costs margin
     - The injection strength is held at 0.25 or more at every corner and the budget is
       taken at 0.25.
     - Rows ``int_jitter``, ``track_bw`` and ``injection_beta`` at every corner.
   * - 8
     - The agreement bench was under-budgeted in CI time.
     - costs margin
     - CI budget of 20 to 35 minutes, faults aimed at short benches.
     - The sign-off run's duration, printed by ``.ci/run``.

Findings on the replica sense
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
     - The comparison measures the correction itself, so the sense chain's offset becomes
       deterministic jitter one to one.
     - serious
     - The sequencer trims the replica's load by a 5-bit binary search with injection off
       after the fine search. The loop bench finds its trim the same way.
     - The ``injection`` bench's ``sense_offset_ps`` at fine codes 10 and 117, both N and
       every corner (row ``sense_offset``, not met, see the note on the sense offset with
       injection on); the logic bench's ``sense_offset_8ps`` case; rows ``det_jitter`` and
       ``lock_corners``.
   * - 10
     - Half a ring period of arming misses the injected fall at 800 MHz and the slow corner.
     - serious
     - ``arm`` lasts half a reference period, and the sense flop decides on the first falls
       after arming.
     - The ``pulse`` bench (``arm_width_ns``), the ``senseflop`` bench, the ``injection``
       bench at both N and every corner, rows ``lock_corners`` and ``lock_corners_n8``.
   * - 11
     - Outside the window's reach the sign is noise, and both tracker and lock detector trust
       it.
     - serious
     - The sense flop reports ``hit``. The tracker integrates only hits and holds a 4 LSB
       detune on misses, and locked needs a hit on every cycle.
     - The logic bench's ``outside_random_signs`` and ``outside_constant_sign`` cases, the
       misses of the loop bench's first cycles (``first_hit_cycle``), and the ``injection``
       bench's ``hold_ps`` (row ``injection_hold``).
   * - 12
     - A trim set once does not follow the fine code if the bank loads ph0.
     - serious
     - The fine bank loads ph1 and ph2 only.
     - The ``injection`` bench's ``sense_offset_ps`` at fine codes 10 and 117.
   * - 13
     - The loop run did not fit its CPU budget.
     - costs margin
     - A loop run is budgeted at 15 core-minutes and starts 2 LSB off.
     - The loop bench prints its time and time steps. Not met: a run takes 25 to 35 minutes
       on one core (README), listed as ``loop_run_time``.

Findings on the logic's rules
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Ring noise makes neighbouring sense decisions agree often enough that a 16-cycle slot
       with one sign only appears every few tens of microseconds, so a healthy lock would be
       dropped.
     - serious
     - The slot test only declares lock. Lost is raised on signs only after 256 equal ones.
     - The logic bench's ``ring_noise`` case (10,000 cycles at the budgeted ring noise).
   * - L2
     - In fallback nothing updates the fine code, so drift of 0.4 % raises lost and the
       sequencer restarts repeatedly.
     - serious
     - In fallback the count over 64-cycle windows steps the fine code by its sign, and only
       saturation restarts.
     - The logic bench's ``fallback_drift`` case.
   * - L3
     - With a tracking increment of 1/256 LSB a short loop run ends before the tracker has
       acted, so jitter is measured from the preset code, and a swapped sense polarity
       passes too.
     - serious
     - The tracker has a stated settling increment. The loop run starts 2 LSB off with at
       least 100 ps of phase error and measures jitter and spur only after it has settled.
     - The ``loop`` bench (start error, settling cycle and sign counts printed), and the
       swapped-polarity case of ``tests/test_tracker.py``.
   * - L4
     - A fine search that ends a few codes from the end of its range is accepted, and the
       modulator then reaches code 127 and raises lost.
     - serious
     - The neighbour band is also tried when the fine search ends within 8 codes of either
       end, and the better-centred result is kept.
     - The logic bench's ``near_band_end`` case; the ``loop`` bench's preset search applies
       the same rule.

Findings on the first full loop
-------------------------------

The first full loop locked at every corner and both N but missed the deterministic jitter row.
Its netlists and runs gave the cases below. Cases that are fixed in later work are listed in
``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - One LSB of the fine bank moves the ring's drift over a reference period by 7.3 ps at
       either N. The modulator dithered the 7-bit code once a reference cycle, so the
       correction swung by 7.3 ps from cycle to cycle, and the pattern of codes over 20
       cycles followed the path (16.8 to 20.1 ps at 1.0 GHz, 26.1 ps at 200 steps a cycle).
     - serious
     - Two fraction units, each one LSB unit, are held on for whole ring cycles of each
       reference period, decoded from the divider's Johnson state. The modulator dithers
       their count k in steps of 1/N LSB, and the integer code carries only when k leaves
       0 to 2N - 1.
     - Rows ``det_jitter`` and ``ref_spur`` at every corner; the loop bench at 100 and 200
       steps a ring cycle at tt_1v20_25c; the logic bench's ``fraction_n10`` and
       ``fraction_n8`` cases; the model's modulator term.
   * - 15
     - A trim taken with injection off left 4 to 17 ps of correction at the decision point,
       because injection reshapes ph0's fall and leaves charge on stage 0's inner nodes, and
       the tracker settled where injection corrected that offset every cycle.
     - serious
     - The trim taken with injection off is removed. The tracker settles with injection every
       cycle and on alternate cycles, moves to the zero-drift code 2 × code\ :sub:`2` −
       code\ :sub:`1` and searches the trim there until the sense reads zero; the
       calibration repeats every 2\ :sup:`16` reference cycles while locked. The transistor
       benches find the trim by a search of their own in steady injection, with the
       reference at the ring's own frequency.
     - The logic bench's ``calibration_*`` cases at plant offsets of −14 to 14 ps and both N;
       the ``injection`` bench's ``sense_offset_ps`` at fine 10 and 117, and its reading
       across the temperature range at tt_1v20_25c; rows ``det_jitter`` and
       ``det_jitter_stretch``.
   * - 16
     - The sense flop's two first-fall flops clear on the first falls after ``arm`` falls.
       If the winner's flop clears first, the mutual-exclusion pair hands the latch to the
       loser, and q changes 5 to 7 ns after the reference edge, inside the logic's input
       path.
     - serious
     - The decision latch is closed while ``arm`` is low.
     - The ``senseflop`` bench's case with ``inj`` and ``own`` 40 ps apart in both orders,
       read after ``arm`` falls.
   * - 17
     - On a miss the tracker reloaded the searched code and detuned it by 4 LSB, so one late
       or missing reference edge while locked moved the phase by tens of picoseconds and
       restarted settling from a stale code.
     - serious
     - A miss after the first capture holds the code and the fraction. The detune and the
       reload apply only before it, and 16 misses in a row still end the lock.
     - The logic bench's ``edge_missing``, ``edge_early`` and ``edge_late`` cases, each
       printing the largest move of the effective code after the event (at most 1 LSB).
   * - 18
     - At ff_1v26_m40c and N = 8 the injection map has a strong stable point and a weak one,
       and a loop held on the weak one has 1.4 MHz of tracking bandwidth and, in the model,
       27.5 ps of integrated jitter.
     - serious
     - The window's second half loses part of its capacitor at N = 8 (``xc4`` joins through a
       transmission gate on ``n10`` only at N = 10), so the pull-down after the edge no longer
       retards the ring's rise half a period away. The map has one falling crossing at every
       corner and both N; β at ff_1v26_m40c and N = 8 falls to about 0.22 and the hold at
       N = 8 to 26 to 35 ps (``doc/notes/injection_window_per_n.md``).
     - The loop bench's ``stable_points`` at both N (rows ``stable_points`` and
       ``stable_points_n8``), the model bench's ``map_stable_points``, rows ``int_jitter_n8``
       and ``lock_time_n8``. Run: the sign-off run named in the README.
   * - 19
     - Over the crossings of the corner ranges the lowest band reaches only 0.98 GHz with
       fast devices and passives at 125 C, and the highest starts at 1.13 GHz with slow ones
       at −40 C, 0.88 to 0.93 GHz on the drawn core.
     - serious
     - The DAC's output mirror is split into switched stacks, so the range select ``r[1:0]``
       scales the ring's current by about 0.45, 0.6, 1.0 and 1.85 of range 2. The sequencer
       picks the range from one count at range 2 and code 16, moves one range when a search
       saturates, and flags failure only in the last range. With the narrower ranges of
       finding 47 the schematic's lowest frequency at the hot crossing with fast passives is
       0.817 GHz (``crossing_reach``).
     - The tuning bench at every range (rows ``range_low``, ``range_high``, ``band_overlap``);
       ``make crossings``, recorded in ``doc/crossings.rst``; the logic bench's
       ``range_search_*``, ``range_move_*`` and ``target_*_bands`` cases. Run: the sign-off
       run named in the README, and the crossings' own run in ``doc/crossings.rst``.
   * - 20
     - At ss_1v14_125c and the top coarse codes the pbias and nbias_ref mirrors were estimated
       in triode.
     - serious
     - None yet. Widening the mirrors and starve devices with their ratios kept moved the
       lowest bands by 10 % or more before the margin reached 50 mV, and at ss_1v14_125c the
       starve devices miss at every code (``doc/notes/bias_headroom.md``).
     - The bias bench's ``headroom_mv`` at every corner, range and coarse code end (row
       ``bias_headroom``, pending). Run: the sign-off run named in the README.
   * - 21
     - Every jitter and spur figure comes from an ideal supply shared with logic that draws
       about 25 pC a reference cycle.
     - serious
     - The ring core and the output buffer run from their own pins, ``vdd_ring`` and
       ``vss_ring``, with 96 pF of MIM decoupling inside the drawn core. The logic's flow
       places the kit's decoupling cells. The IP's top deck feeds every pin through 1 nH and
       0.5 Ω and draws the logic's 38.1 pC from ``vdd`` after each reference edge.
     - Rows ``det_jitter``, ``ref_spur`` and the lock rows on the supply networks; the loop
       bench's ``ring_ripple_mv`` and ``vdd_ripple_mv``; the tuning bench's ``pushing_pct``.
       Run: the sign-off run named in the README (``doc/notes/ring_supply.md``).
   * - 22
     - On the drawn core the replica carried 59 fF and ph0 37 fF, since ph0's route to the
       divider left the core; at 1 to 2 ps a femtofarad that is beyond the trim.
     - serious
     - The divider is clocked from a buffer inside the ring on ph0, matched by a dummy buffer
       on the replica, and ph0 carries a copy of the trim's units, so the two nodes carry the
       same devices.
     - The ``core`` bench of ``signoff/ring_core.toml``; the ``injection`` bench's trim step
       and reach. The loop on the extracted core is not run yet (``ring_core_layout`` in
       ``signoff/pending``).
   * - 23
     - On a skipped cycle only the window is held off, the replica still falls before
       ``reach``, and ``hit`` is 1, so a tracker would integrate a sign that is noise.
     - serious
     - A cycle whose window was held off is neither a hit nor a miss for the tracker and the
       lock detector.
     - The logic bench's calibration cases with constant early and constant late signs on
       skipped cycles.
   * - 24
     - ``inj_en`` reaches the pulse logic 0.5 to 1 ns after the reference edge at the slow
       corner, while the window opens 0 to 0.6 ns after it, and a sign sampled at the next
       rising edge can read a latch that ``arm`` has already reopened.
     - serious
     - The pulse logic samples ``en`` as ``arm`` falls, so a skip set at edge n applies to
       the whole window n + 1, and the logic samples ``early`` and ``hit`` at the falling edge
       of ``ref_clk``.
     - The ``pulse`` bench's case with ``en`` changing at the reference edge in both
       directions; the flow bench's timing of the half-period paths.
   * - 25
     - The calibration's regimes and trim steps would have pushed the lock table to 19.3 µs
       and a transistor run that carried the calibration to 85 reference cycles.
     - costs margin
     - The calibration is proved in the logic bench and timed in the model; the transistor
       loop starts from preset codes with the trim its own search found.
     - Rows ``lock_time`` and ``lock_time_n8`` at every corner, with the calibration counted;
       the loop bench's cycle count.
   * - 26
     - The trim's step is a share of the stage delay, so a step of 0.75 ps at N = 8 is 0.6 ps
       at N = 10 and ±24 ps at N = 8 is ±19 ps at N = 10.
     - costs margin
     - A 6-bit trim of one varactor unit a step, with ph0 carrying the same units held four
       codes heavier than mid-scale so that mid-scale sits near the offset seen with
       injection on.
     - The ``injection`` bench's ``trim_step_ps`` and trim reach at both N and every corner.
       The reach is short of ±19 ps at some corners (``trim_reach`` in
       ``signoff/pending``).
   * - 27
     - The extrapolation 2 × code\ :sub:`2` − code\ :sub:`1` triples the fraction's
       quantisation, a fraction that wraps brings the bank's DNL into the dither, and a
       calibration done once leaves the offset's drift with temperature.
     - costs margin
     - Codes averaged over 16 samples, two fraction units with one LSB of carry hysteresis,
       and the calibration repeated every 2\ :sup:`16` cycles while locked.
     - Row ``det_jitter`` at every corner; the logic bench's ``calibration_repeat`` case; the
       ``injection`` bench read across the temperature range.

Findings on the calibrated loop
-------------------------------

The loop with the fraction units and the sense calibrated with injection on was read again on
transistors over 60 cycles in lock, with the supply and the reference perturbed. The runs that
cover these findings belong to the clean-clone CI run that follows their fixes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - The fine code reaches the bank at the reference edge and the fraction at the next falling
       edge of ``div``, so when the integer carries the ring runs 0.5 to 1.5 periods with the
       new integer and the old fraction. A carry from 88 to 87 moved the output 6.6 ps and the
       20-cycle figure from 4.9 to 6.4 ps to 11.6 to 14.5 ps.
     - serious
     - The integer and the fraction reach the ring in the same ring cycle, through the crossing
       of finding 32.
     - The logic bench's carry case, up and down at both N, with the divided clock at every
       ring-cycle phase against the reference edge and the word's bits skewed; the loop bench's
       run in lock with a carry inside its read cycles at tt_1v20_25c and N = 10. Run: CI
       c408a6f (at most 1/N LSB at both N; the carry at read cycle 22, 4.31 ps over 40 cycles).
   * - 29
     - The cycle plant's zero-drift code lies 0.3 to 0.45 LSB from the transistors', so the 20
       read cycles are a ramp of one sign that ends before the first carry: 60 cycles read
       14.55, 6.60 and 5.50 ps where 20 read 7.32, 5.51 and 2.58 ps.
     - serious
     - The run in lock starts from the transistors' own zero-drift code, and the jitter and spur
       at N = 10 are read over 40 cycles in lock, with a carry inside them at tt.
     - Rows ``det_jitter`` and ``ref_spur`` over the loop bench's 40 read cycles at every corner;
       the loop bench's carry at tt_1v20_25c and N = 10. Run: CI c408a6f (4.31, 9.65 and
       2.41 ps, -63.88, -62.01 and -60.81 dBc at tt, ss and ff).
   * - 30
     - The ring's frequency rises 0.55 % per 10 mV of supply, 1.8 % in the first 30 ns of a
       change, so a reference period drifts 55 ps per 10 mV against 38 ps of hold. A step of
       −10 mV over 10 ns on the IP's supply slipped a cycle.
     - serious
     - The ring core has its own supply pin, and the datasheet states what that pin must hold:
       the pushing, and the largest step and ripple that keep lock and the jitter row. A
       regulator for ``vdd_ring`` would remove the need (findings 35 and 36).
     - The tuning bench's ``pushing_pct``; ``make supply-step``, which finds the largest step
       of the IP's supply that keeps lock (on ``vdd_ring`` once the core has its own pin); the
       regulator's rows when it is built. Runs: tuning sim 1e99940 (0.56, 1.02 and 0.23 % per
       10 mV at tt, ss and ff), supply step sim ea682ed (+5 and −7.5 mV kept lock at tt and
       N = 10); the regulator *not yet run*.
   * - 31
     - The reference path from ``ref_in`` to ``edge`` moves 1.1 ps per millivolt of the
       supply it shares with the logic, and the output follows it inside the tracking
       bandwidth, so 1 mV rms there is about 1 ps rms of jitter that no model line carries.
     - costs margin
     - The reference path stays off the ring's pin; the pulse bench prints its delay per
       millivolt, the model carries a supply line from it, and the datasheet states the noise
       that ``vdd`` may carry.
     - The pulse bench's reference path delay per millivolt, sim 3fe717a (−1.07, −1.57 and
       −0.68 ps per mV at tt, ss and ff). The model's supply line is not built: *not yet run*.

Findings on the change
----------------------

One pass read the change for findings 28 to 31 against the whole plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - ``div`` sits at one of N ring-cycle slots against the reference edge, set at start-up.
       A binary code that flips several bits at a carry, sampled by a ``div`` edge inside their
       skew, can take any value between, up to 8 LSB or 58 ps of drift in one period. Icarus
       has no setup or hold, and the flow cannot time a crossing whose phase is set at
       start-up.
     - serious
     - The effective code crosses into the divided clock's domain as a Gray code of
       N × fine + k, the carry is made in that domain, and the bank's integer and the
       fraction's lengths load from the same falling-edge register. Larger moves cross by
       request and acknowledge, and no count window opens before the acknowledge.
     - The logic bench's crossing case, with the divided clock at every ring-cycle phase
       against the reference edge and the word's bits skewed by 0.3 ns, asserting one bit a
       step and reading the code applied each period. Run: CI c408a6f (largest difference 1/N
       LSB at both N; the windows' regrouping reads 2/N at some phases, which is open).
   * - 33
     - Forty cycles from the plant's code still read a ramp of 35 to 58 cycles, and a start
       forced at the fraction's end either never carries or carries at once and ramps 0.9 LSB;
       either start error goes one to one into deterministic jitter.
     - serious
     - Every run in lock starts from the transistors' own zero-drift code, which the
       steady-injection runs give. At tt and N = 10 a carry with the effective code unchanged
       is made by writing (i − 1, k + N) into the tracker, and the bench fails if none
       happened.
     - The loop bench's ``carry_cycle`` and its zero-drift start at every corner. Run: CI
       c408a6f.
   * - 34
     - Twenty more read cycles at every corner and both N take the sign-off run to about 240
       core-minutes, 120 minutes on a machine of 2 cores before the build and the drawn core's
       run, against CI's 120 minutes.
     - serious
     - Forty read cycles at N = 10 only, where the rows gate, and 20 at N = 8, whose figures are
       printed with their cycle count; the injection and loop benches do their shared search,
       map and trim search once; ``.ci/run`` stays within 220 core-minutes.
     - The core-minutes by bench that ``.ci/run`` prints. Runs: CI c408a6f, CI 3d0f30a and CI
       6e4a7d3, 246, 211 and 239 core-minutes for the IP's sign-off run against 190; CI 23d9ec9,
       180, on a machine that ran every bench 20 to 30 % faster, so the margin is the machine's.
   * - 35
     - The drawn core reaches 1.005 GHz at ss_1v14_125c and 1.14 V (core 700c069); at 0.55 %
       per 10 mV, a regulator's dropout of 20 mV already fails the range row.
     - serious
     - None yet: the regulator is not built. Its fix is a drawn core that reaches 1.05 GHz at
       ss in its top range, which carries 40 mV of dropout, with the benches run at the
       regulated rail.
     - The core bench's highest frequency at ss_1v14_125c; the regulator's rows when it is
       built. Run: *not yet run*.
   * - 36
     - The reference path draws about 2.5 pC at each reference edge. On a regulated rail shared
       with the ring, the decoupling alone carries it, about 16 ps of phase sawtooth inside
       each period, of which the tracker removes only the mean.
     - serious
     - None yet: the regulator is not built. Its fix takes the reference path's supply from the
       regulated node through its own kit resistor and MIM capacitor, with a pole well below
       100 MHz, and the loop bench prints the ring rail's ripple at 100 MHz.
     - The regulator's rows when it is built. Run: *not yet run*.

Findings on the carry and the 40-cycle window
---------------------------------------------

The loop with the Gray-code crossing and the 40 read cycles from the transistors' own lock point
was read again at every corner, and the core bench's decks were rerun on three netlists of the
drawn core. A second pass read the fixes for findings 37 to 40 against the whole plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - Magic's capacitance-only netlist of the core holds 1195 MOS fingers and 3372 coupling
       capacitors, 5525 circuit equations against 1074 for the schematic. The core bench's
       fast run at tt took 122 s against 7.4 s, 70 s of it in the sparse LU factorization, so
       a loop run on the drawn core would no longer fit CI.
     - serious
     - The build merges parallel fingers into devices with ``m`` (junction areas and
       perimeters summed and divided by ``m``, every capacitor kept), both configurations sign
       off on the merged netlist through the cell's ``extracted`` key, and every deck that holds
       the core runs KLU except ``.noise``. A saved state for ``.ic`` names only nodes with an
       entry in the matrix.
     - ``signoff run signoff/ring_core.toml`` on the merged netlist, SIGNOFF PASS (sim
       fd6d611, 1195 fingers into 197 devices, 5525 equations into 2531); the core bench reads
       Magic's netlist and the merged one side by side at every corner under KLU, within
       0.0003 %, and fails above 0.1 %; the drawn core's sign-off run took 5.1 core-minutes
       against 12.1 on Magic's netlist under the sparse solver. KLU on the schematic blocks,
       sims c19ffd3: tuning and bias identical, the loop bench at tt_1v20_25c and N = 10 within
       0.5 ps and 1.3 dB once the pulse logic's enable flop no longer took the operating point's
       pick (``doc/notes/bench_klu.md``).
   * - 38
     - Three attempts left ``.ci/run`` at 241 to 257 core-minutes against 220, about 121 to
       129 minutes on 2 cores, and the drawn core adds to it.
     - serious
     - None that eases a gate. The drawn core's cost is measured bench by bench, and the
       minutes are to come from inside the benches. The budget stays open.
     - The core-minutes that ``.ci/run`` prints by part and by bench, and the drawn core's
       cost bench by bench at tt_1v20_25c on a scratch configuration (sims eef42d4 and
       d8d5e38), which puts the IP's sign-off run on the drawn core at about 352 core-minutes
       (``drawn_core_budget``). CI 23d9ec9 took 180 and 186 core-minutes on the schematic, on a
       machine that ran every bench 20 to 30 % faster than CI 6e4a7d3's.
   * - 39
     - Over periods with k held, the code read from the bank's lines and the units' on-time is
       half a unit-cycle short wherever a fraction window is longer than N / 2, the decoder's
       ``or`` form (99.059 against 99.125 at tt and N = 8, 88.048 against 88.100 after the
       carry at N = 10).
     - costs margin
     - The cause lay in the divider, not in the decoder or the bench's reading. ``js0`` and
       ``js2`` came from the first node of their TSPC stages, which rises only when the clock
       falls, so every window of unit 0 started half a ring cycle late and the N / 2 window of
       unit 1 ended half a cycle late; the two cancel only in some splits. Every Johnson output
       now comes from a z node through inverters sized to match.
     - The loop bench's ``held_code_error_lsb`` at every corner and both N, which fails above
       0.01 LSB. Runs: the loop bench at tt_1v20_25c on a1c011a (0.0019 LSB at N = 10, where
       the old divider read 0.0660 at N = 8), and at the other five points on 60ec35b
       (0.0008 to 0.0035 LSB); after the carry 88.045 applied against the logic's 88.044.
   * - 40
     - The 200-step side of the step check searched its trim at 50 steps, read early on 34 of
       40 cycles and walked its code down 0.75 LSB, so it compared two operating points.
     - costs margin
     - The coarse side is the sign-off run's own preparation and run, and the fine side runs
       every part at 200 steps, the trim search and the zero-drift runs included.
     - ``make step-check``, sim 5d6b1a8: 4.31 ps and −63.88 dBc on the sign-off side against
       10.80 ps and −54.47 dBc with every part at 200 steps, so the two still disagree, the
       finer step serves, and the README and datasheet give its figures beside the sign-off
       ones (``loop_step_check`` in ``signoff/pending``).
   * - 41
     - ``fine_bit6_on_ph1`` and ``wide_reference_branch`` patch schematic files with no build
       step. Once the core is simulated from its extraction, such a fault never reaches the
       simulated netlist, or its extraction no longer matches the patched schematic.
     - serious
     - A fault in a drawn block rebuilds the drawing, the extraction and the merge from the
       patched schematic, and its patch keeps the block's ports. The IP's configuration
       states this beside the two circuit faults for the core's move into the loop.
     - The two circuit faults caught in CI once the core is in the loop: *not yet run*.
   * - 42
     - Without the whole acquisition at tt and N = 10, ``lock_typical`` would be met by a run
       started in lock, although the acquisition takes 12 minutes of one core, under the 30
       above which the two-run form is allowed.
     - serious
     - The acquisition stays in the sign-off run.
     - Row ``lock_typical``. Run: CI 080f83a (locked, settled at cycle 33 of 60).
   * - 43
     - KLU breaks ``.noise``, so the ring's and the DAC's noise decks factor the drawn core with
       the sparse solver, 4 to 8 core-minutes more over the model's runs.
     - costs margin
     - The noise decks stay on the sparse solver, kept to the bias points and frequencies the
       model needs, and their cost is measured with the rest of the drawn core's.
     - The drawn core's model bench at tt_1v20_25c (sim eef42d4): the ring's noise deck took
       253 to 265 s under the sparse solver against 15 s on the schematic, 57 % of the bench,
       so the noise decks are not yet cut to what the model needs (``drawn_core_noise_decks``).
   * - 44
     - A step check whose 100-step side searched its own trim would compare two
       configurations that CI never runs, and say nothing of ``dj_pp_ps`` and ``spur_dbc``.
     - serious
     - The coarse side is CI's own preparation and run, and only the fine side is prepared at
       its own step.
     - ``make step-check``, sim 5d6b1a8, whose sign-off side reproduced CI 6e4a7d3's
       figures exactly.
   * - 45
     - Every window of the fraction decoder is a gate of two Johnson bits, so a logic bench
       case of the held-k code passes in Icarus whatever the transistors do, and a loop bench
       that only prints the difference gates nothing.
     - serious
     - The loop bench fails when a period with k held differs from the logic's code by more
       than 0.01 LSB, at every corner and both N.
     - The loop bench's held-code gate, which failed on the old divider at tt_1v20_25c and
       N = 8 (0.0660 LSB on a scratch copy, sim a1c011a) and passes on the new one.
   * - 46
     - On the drawn core ``divider_clock`` stayed near vdd and ``div`` did not count.
     - serious
     - Both buffer stages in the ring's rows, ``clockb`` joined locally (19 fF), first stage
       three times the minimum.
     - ``core_divider_clock_swing``, ``core_divider_count``, sim 82d0705.
   * - 47
     - At ss_1v14_125c range 3 reached 96 % of the ring's fastest: +1.66 LSB.
     - serious
     - 43 always-on units against 31 switched, ranges spread apart, reference two fifths
       rsil: no range reaches the ring's flat end.
     - ``dac_dnl_bands_high``, ``dac_dnl_bands_low``, every corner.
   * - 48
     - The DNL rows read the schematic alone; no bench read the drawn core's.
     - serious
     - ``core_dnl`` reads every band of every range at fine 0, each settled from its operating
       point.
     - ``core_dnl_high``, ``core_dnl_low``, three corners, sims b30a7ba.
