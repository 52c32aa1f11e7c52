Logic
=====

The logic sets the ring's codes from reset, enables injection, tracks the fine code and reports
lock. It is synthesisable SystemVerilog in ``rtl/``, one module a file, under the top level
``ascilo_control``. Everything runs on ``ref_clk`` except the guard counter, which runs on the
divider's ``div`` output. Every flip-flop has an asynchronous reset, so every output is defined
from reset.

.. list-table::
   :header-rows: 1

   * - Module
     - Function
   * - ``ascilo_control``
     - top level, the fine-code multiplexer between search and tracker
   * - ``ascilo_sequencer``
     - start-up sequence, searches, sense trim, fallback stepping, restarts
   * - ``ascilo_counter``
     - ring-cycle count from the Johnson state, with the divided-clock guard
   * - ``ascilo_tracker``
     - fine-code tracking from the sense flop and its sigma-delta modulator
   * - ``ascilo_lock_detector``
     - locked, lost and the restart request
   * - ``ascilo_registers``
     - register block

Ports of ascilo_control
-----------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - ``clk``, ``rst_n``
     - in
     - ``ref_clk``, asynchronous reset (active low)
   * - ``write``, ``address[2:0]``, ``write_data[31:0]``
     - in
     - register write, taken at the rising edge
   * - ``read_data[31:0]``
     - out
     - register at ``address``, registered (one cycle of latency)
   * - ``early``, ``hit``
     - in
     - the sense flop's decision of the previous reference cycle
   * - ``js[4:0]``, ``div``
     - in
     - the divider's Johnson state and divided clock, both asynchronous
   * - ``coarse[4:0]``, ``fine[6:0]``, ``trim[4:0]``
     - out
     - DAC code, fine-bank code and replica trim
   * - ``dly[4:0]``
     - out
     - injection window delay
   * - ``inj_en``
     - out
     - injection on (the injection pulse's ``en``)
   * - ``n10``
     - out
     - divider ratio, 1 for N = 10 and 0 for N = 8
   * - ``state[2:0]``, ``locked``, ``lost``, ``failed``
     - out
     - status, as in the status register

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Access
     - Reset
   * - 0
     - control
     - ``n10`` [0], ``inj_en`` [1], ``start`` [2], ``manual`` [3]
     - read/write
     - 1, 1, 1, 0
   * - 1
     - window
     - ``dly`` [4:0]
     - read/write
     - 8
   * - 2
     - preset
     - ``coarse`` [4:0], ``fine`` [14:8], ``trim`` [20:16]
     - read/write
     - 16, 64, 16
   * - 3
     - status
     - ``state`` [2:0], ``locked`` [4], ``lost`` [5], ``failed`` [6]
     - read
     - 0
   * - 4
     - codes
     - ``coarse`` [4:0], ``fine`` [14:8], ``trim`` [20:16]
     - read
     - 16, 64, 16

Any write of the control register restarts the sequence from reset and clears ``locked``,
``lost`` and ``failed`` on the next edge, so that a change of N or of the mode never leaves a
stale lock. ``start`` is a level. After reset it is 1, so the part starts by itself, and a
write with ``start`` at 0 holds the sequencer idle. ``lost`` stays set from a loss of lock
until the next write of the control register. With ``manual`` set, the coarse code and trim
come from the preset register, the searches and the trim are skipped, and the tracker starts
from the preset fine code. In manual fallback the codes stay at the preset.

Sequence
--------

.. list-table::
   :header-rows: 1

   * - State
     - Name
     - Action
     - Cycles (N = 10)
   * - 0
     - idle
     - codes at mid-scale (or the preset in manual mode), injection off
     - until ``start``
   * - 1
     - settle
     - bias and DAC settling
     - 100
   * - 2
     - coarse
     - binary search of the coarse code with fine at 64, 16-cycle counts
     - 5 × 19
   * - 3
     - fine
     - binary search of the fine code, 64-cycle counts, then the neighbour band
     - 7 × 67, once more for a neighbour
   * - 4
     - trim
     - binary search of the replica trim, injection off, 32-cycle sign counts
     - 5 × 33
   * - 5
     - track
     - injection on and the tracker running, or fallback
     - until lost
   * - 6
     - failed
     - no band holds the target, codes held, injection off
     - until a control write

Each search step sets one bit, counts, and clears the bit again when the ring ran fast. The
coarse search ends on the highest band whose mid-scale frequency is not above the target, and
the fine search on the highest code that is not fast, within one count (0.16 % at N = 10,
0.20 % at N = 8).

The fine result then decides on the neighbour band.

* A result at 0 or 127 moves the coarse code one band that way and searches the fine code
  again. At coarse code 0 or 31 it ends in the failed state. If the new band also ends at the
  same end, the move repeats, and if it ends at the other end (a gap between two bands) the
  sequencer also stops in the failed state.
* A result within 8 codes of either end also tries the neighbour band that way, unless the
  band is 0 or 31, and keeps whichever result lies nearer mid-scale. A neighbour result at 0 or
  127 is never kept.

The trim search starts at code 16 with injection off. ``arm`` still runs, so the signs read the
sense offset alone. A majority of early signs in 32 cycles clears the bit, because a higher
trim code lightens the replica and moves its fall earlier. The result leaves at most one trim
step of offset.

Counting
--------

The Johnson state passes through two flip-flops at every reference edge. Only one bit changes a
ring cycle, so a sample caught in a change reads one of the two neighbouring states, and the
error telescopes out of a window's sum. The state decodes to an index from 0 to N − 1, and the
difference of successive indices, taken modulo N into −N/2 + 1 to N/2, is the number of ring
cycles beyond N in one reference period. A window sums these differences, so its count error
is exact to one ring cycle while the ring runs between 0.6 and 1.5 times its target at N = 10
(0.63 and 1.5 times at N = 8).

The guard counter counts ``div`` edges in Gray code in the divided-clock domain, and the
reference domain reads it through two flip-flops. When the guard count of a window differs
from the window length by more than a quarter, the Johnson count may have wrapped, and the
window reports the guard's error times N instead. A window starts one edge after its start
request, to let the synchronisers fill, and 64-cycle windows run back to back in the track
state.

Tracker
-------

The tracker integrates the sense flop's sign into a fine code with 8 fractional bits. A sign of
1 (ring fast) moves the code down. A first-order sigma-delta modulator, whose residue leaks by
11/16 a cycle, gives the 7-bit code once per reference cycle. ``early`` and ``hit`` are taken at
the rising edge of ``ref_clk``, where the sense flop still holds the previous cycle's decision.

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
   * - ``MISS_DETUNE``
     - 4
     - code above the preset while the fall lies outside the window's reach

Only cycles that hit are integrated. On a cycle that misses, the tracker outputs the preset plus
4 LSB (at most 127), holds the integrator at the preset, clears the residue and returns to the
settle gear. The ring then runs 0.3 % fast, so its phase slides into the window by about 30 ps
a cycle, and the first hit starts settling from the searched code.

Lock detection
--------------

With injection on, locked is set at the end of a 64-cycle count window in which every cycle hit,
the fine code stayed within ±2 LSB of the window's first code, both signs appeared in each of
the four 16-cycle slots, and the count was N × 64 within ±2. Once locked, any of these ends the
lock, raises ``lost`` and restarts the sequencer from the coarse search (in manual mode, from
the preset):

* 16 misses in a row,
* 256 equal signs in a row, because ring noise at the budgeted level makes runs of 16 common,
* a window count outside N × 64 ± 2, which also catches a ring held by injection at a wrong
  multiple,
* a fine code of 0 or 127.

Before lock, a fine code of 0 or 127, or 16 windows without lock, restarts the search without
raising ``lost``.

In fallback the tracker is frozen. Each 64-cycle window that counts fast or slow steps the fine
code by one LSB against the error and starts a new window, and locked is the last window's
count within N × 64 ± 2. Only a step past code 0 or 127 restarts the search, so slow drift of
supply or temperature never restarts the part.

Verification
------------

The logic bench (``bench/logic.py``, ``signoff sim signoff/ascilo.toml logic``) closes
``ascilo_control`` around a cycle model of the analog blocks in Icarus. The model
(``bench/logic/plant.sv``) has the equations of ``model/cycle.py``: the band table with f
linear in fine, the Johnson state with its changes placed in time within each reference cycle,
injection as a correction of slope β limited to the hold range and acting only within the
window's reach, the sense sign as the sign of the correction plus the sense offset and trim,
and seeded Gaussian ring noise. A unit test (``tests/test_logic.py``) drives both models with
the same 700 cycles of codes, trims, injection, phase jumps and drift, with noise, at N = 8 and
10, and requires equal Johnson states, divided-clock edges, signs and hits and phase errors
within 10\ :sup:`-6` ps.

The corner plants in ``tests/cases/plant_*.json`` hold the band tables of the tuning bench at
each corner, each naming its run, and ``bench/logic/plant_from_tuning.py`` writes them from the
band run in a run's ``tuning.csv``. Their injection figures are design values (β = 0.3, hold
range 50 ps, reach 150 ps, trim step 0.75 ps, no offset or noise). Each case of the bench is
self-checking. Throughout every case the bench also requires defined outputs, locked and
injection only in the track state, the failed flag only in the failed state, and no lock while
any cycle of the lock window missed.

.. list-table::
   :header-rows: 1

   * - Case
     - Plant
     - Passes when
   * - ``lock_CORNER_n10``, ``lock_CORNER_n8``
     - the corner's bands
     - locked within 2000 cycles (20 µs) of reset, held 300 cycles, ring at N × f_ref
   * - ``wide_step``
     - typical, bands above the highest one below the target raised to a 5 % overlap
     - neighbour tried from the searched band after its fine search saturated, locked in the
       neighbour band, the only one holding the target, away from its ends
   * - ``near_band_end``
     - typical, scaled so that the searched band holds the target at fine 123, at the N and
       band that need the least scaling
     - neighbour tried from the searched band after a fine result within 8 codes of its top,
       locked in the band above away from its ends, ring at N × f_ref
   * - ``target_above_bands``, ``target_below_bands``
     - typical, scaled to 0.95 × target at the top or 1.05 × target at the bottom
     - failed within 3000 cycles, never locked, failure held
   * - ``wrong_n``
     - typical, manual codes for 0.8 GHz at N = 10 with injection
     - injection holds the ring on at least half the cycles, never locked, restarted
   * - ``write_n_while_locked``
     - typical
     - locked cleared and restart on the write, locked again at 0.8 GHz
   * - ``write_mode_while_locked``
     - typical
     - locked cleared and restart on the write, locked in fallback at 1.0 GHz
   * - ``fallback_and_back``
     - typical
     - locked in fallback, then cleared and locked with injection
   * - ``fallback_drift``
     - typical, frequency ramped by 0.4 % over 3000 cycles in fallback
     - locked on every cycle, no restart, fine code followed
   * - ``ring_noise``
     - typical, ring noise of the noise budget
     - locked on every one of 10,000 cycles after lock, no loss
   * - ``swing_beta025``, ``swing_beta045``
     - typical, β = 0.25 and 0.45
     - settled phase error within 12 ps peak to peak over 512 cycles
   * - ``sense_offset_8ps``
     - typical, sense offset 8 ps
     - trim leaves at most one step, mean correction within 1 ps
   * - ``outside_random_signs``, ``outside_constant_sign``
     - typical, sense noise 4 ps or none
     - phase set 20 ps past the reach at injection on; at least 10 misses with random or
       constant signs, then captured and locked within 600 cycles without a restart

The ``near_band_end`` case needs a band whose fine search ends near its top while the coarse
search still reads the next band fast. That holds only where the next band's mid-scale lies
more than one count of the coarse window above the target (0.63 % at N = 10, 0.78 % at N = 8),
whatever the count's phase. The bench tries both targets and every band, keeps those that meet
this, and scales the plant for the one that needs the least. Near 1.0 GHz the typical bands
overlap by more than half, so on the typical plant the case runs at 0.8 GHz.

The ring noise is the budget's −95 dBc/Hz at 1 MHz read as a 1/f² spectrum, which gives
(Δf / f\ :sub:`0`) √(L T\ :sub:`ref`) = 1.78 ps a reference cycle at 1.0 GHz.

The reset test (``bench/logic/reset_tb.sv``) holds every input unknown, asserts reset, then
releases it with the plant connected and counts every unknown output bit during reset and for
1500 cycles after, through the cold start.

``model/rtl_lock.py`` gives the cold-start lock time of the same logic around any plant, for
the model bench's corners.

Results
-------

``signoff sim signoff/ascilo.toml logic --corner tt_1v20_25c`` gave ``failures = 0`` and
``reset_unknowns = 0`` in 14 s on one core. The corner plants hold the band run of the tuning
bench at each corner from ``signoff run`` on commit 33f4333.

.. list-table::
   :header-rows: 1

   * - Case
     - Result
     - Figure
   * - ``lock_tt_1v20_25c_n10``, ``lock_ss_1v14_125c_n10``, ``lock_ff_1v26_m40c_n10``
     - pass
     - locked after 961 cycles (9.6 µs) at each corner, in bands 9, 10 and 7
   * - ``lock_tt_1v20_25c_n8``, ``lock_ss_1v14_125c_n8``
     - pass
     - 964 cycles (9.6 µs), band 3 at fine 115 and 93
   * - ``lock_ff_1v26_m40c_n8``
     - pass
     - 1433 cycles (14.3 µs), with the neighbour band tried, band 3 at fine 47
   * - ``wide_step``
     - pass
     - searched band 8 saturated at 127, locked in band 9 at fine 22
   * - ``near_band_end``
     - pass
     - 0.8 GHz, plant scaled by −0.5 %, searched band 3 ended at 124, locked in band 4 at
       fine 46
   * - ``target_above_bands``, ``target_below_bands``
     - pass
     - failed after 665 cycles
   * - ``wrong_n``
     - pass
     - injection held the ring at 0.8 GHz on 97 % of the cycles, never locked
   * - ``write_n_while_locked``, ``write_mode_while_locked``, ``fallback_and_back``
     - pass
     -
   * - ``fallback_drift``
     - pass
     - fine code followed the 0.4 % drift by 8 codes
   * - ``ring_noise``
     - pass
     - 1.78 ps a cycle, no unlocked cycle in 10,000
   * - ``swing_beta025``, ``swing_beta045``
     - pass
     - 3.27 and 3.69 ps peak to peak
   * - ``sense_offset_8ps``
     - pass
     - trim code 5, 0.25 ps left, mean correction 0.31 ps
   * - ``outside_random_signs``, ``outside_constant_sign``
     - pass
     - 27 misses (48 % and 0 % early), locked 132 cycles after injection on

The deliberate test bug ``tests/faults/lost_on_16_signs.patch`` ends a lock after 16 equal
signs. Applied to a copy with ``patch -p1`` and run with ``python3 bench/logic.py``, it fails
``ring_noise`` (3444 of 10,000 cycles unlocked), so the bench reports ``failures = 1``.

Physical flow
-------------

``ascilo_control`` goes through the kit's stock OpenROAD flow for IHP SG13G2 from
``flow/config.mk``, which reads every file in ``rtl/`` through the slang frontend. The flow
repairs timing at the kit's slow and fast Liberty corners at once, and repairs setup and hold
again after the clock tree is built, with the constraints read afresh so that the clocks are
propagated (``flow/post_cts.tcl``). Routing uses Metal2 to Metal5 on tracks that follow the
cells' grid.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Core utilisation, placement density
     - 35 %, 0.50, with 2 sites of padding in global and 1 in detailed placement
   * - Repair margins, setup and hold
     - 0.1 ns at the slow and fast Liberty
   * - Clock tree
     - ``sg13g2_buf_4`` only, at most 8 sinks a leaf, a buffer every 100 µm
   * - Tracks, Metal1 to Metal5
     - 0.48 µm in x, 0.42 µm in y
   * - Global routing
     - layer adjustment 0.3
   * - Detailed routing
     - at most 6 iterations
   * - Fill
     - ``sg13g2_fill_1`` and ``sg13g2_fill_2``, no decaps

The constraints in ``flow/ascilo_control.sdc`` time both clocks, with a 5 % derate (0.95 early,
1.05 late) and an uncertainty of 0.2 ns for setup and 0.05 ns for hold.

.. list-table::
   :header-rows: 1

   * - Path
     - Constraint
   * - ``clk``
     - 10 ns (the reference)
   * - ``div``
     - 4 ns, the ring's top at the fast corner (1.88 GHz) over N = 8
   * - ``write``, ``address``, ``write_data``, ``rst_n``
     - input delay 0.1 to 4 ns on ``clk``
   * - ``early``, ``hit``
     - input delay 0.3 to 4 ns on ``clk``
   * - ``coarse``, ``fine``, ``trim``, ``dly``, ``inj_en``, ``n10``
     - output delay 0 to 2 ns on ``clk``, 10 fF load
   * - ``read_data``, ``state``, ``locked``, ``lost``, ``failed``
     - output delay 0 to 4 ns on ``clk``, 10 fF load
   * - ``js`` to its first flops
     - at most 0.5 ns, one ring cycle at the ring's top, no hold check
   * - guard count, ``div`` to ``clk``
     - at most 4 ns (one ``div`` period), no hold check
   * - ``rst_n`` to the ``div`` domain
     - false path, released through two flops

The budget of ``early`` and ``hit`` assumes that the sense flop decides on the first falls
after ``arm`` rises, within one ring period of the delayed reference edge. The tracker's path
from ``early`` is about 5.8 ns deep at the slow Liberty, so a decision later than about 4.3 ns
after the reference edge would need a flop on both inputs ahead of the tracker.

The flow bench (``bench/flow.py``) runs the flow once in its run folder and reads the detailed
router's log and violation report, which must agree. It then times the routed netlist with the
flow's extracted parasitics in OpenSTA, once with the slow Liberty alone and once with the
fast Liberty alone, each with the 5 % derate, and reports the worse slack of the two. The power
is that of the routed netlist at the typical Liberty, with both clocks at 100 MHz (the divided
clock runs at the reference rate once locked) and this switching activity in transitions a
reference cycle:

.. list-table::
   :header-rows: 1

   * - Input
     - Activity
   * - ``early``
     - 0.5
   * - ``js[4:0]``
     - 2, each bit changes twice in N ring cycles
   * - ``write``, ``address``, ``write_data``, ``rst_n``
     - 0
   * - other inputs
     - 0.1

The kit's slow and fast Liberty are characterised at 1.08 V and 1.32 V, beyond the
specification's ±5 % supply. The parasitics come from the flow's one set of extraction rules,
at nominal wire resistance and capacitance for both corners. The GDS that the flow writes is not
checked for DRC or LVS, and the netlist is not simulated.

Flow results
------------

The release run of commit 674ef41 (``signoff run signoff/ascilo.toml --release`` on a clean
clone) printed these figures. An earlier ``signoff sim`` of the flow bench, on the RTL before the
window register's reset value changed from 16 to 8, printed 0.1774 ns, 0.1049 ns and 3.1744 mW
in 11 min 15 s on 2 cores.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Detailed routing violations
     - 0
     - 0
   * - Worst setup slack, slow and fast
     - 0.1967 ns
     - at least 0
   * - Worst hold slack, slow and fast
     - 0.1326 ns
     - at least 0
   * - Power of the logic, typical
     - 2.9663 mW
     - at most 1 (stretch)

The power of the logic is not met. The 286 flops draw about 1.5 mW of internal power from their
clock pins alone, whatever their data, and the clock tree about 0.7 mW, so the limit needs
fewer flops or clock gating in the RTL. With the analog blocks' 1.98 mW at 1.0 GHz, the IP
draws about 4.95 mW against the specification's 10 mW.
