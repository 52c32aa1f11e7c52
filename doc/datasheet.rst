.. The tables of the characteristics, the drawn core and the closed-loop runs are included from
   datasheet_tables.rst, which make datasheet RUN=DIR generates from the sign-off run folders of
   the last clean-clone CI run, DIR being the root of that clone; make plots RUN=DIR draws the
   plots from the same run.

ascilo clock multiplier
=======================

ascilo is an injection-locked ring clock multiplier for one channel of a wide stacked-memory
PHY, on IHP SG13G2 at 1.2 V. It takes a 100 MHz reference and delivers 1.0 GHz (N = 10) or
800 MHz (N = 8) to the channel's clock spine. The supply is 1.2 V ±5 % and the junction
temperature −40 to 125 °C.

A three-stage current-starved ring is tuned in 32 coarse bands by a 5-bit feedback
current-output DAC and in 128 fine steps by a bank of switched MOS loads on one ring node. From
reset, a counting frequency-locked loop sets both codes. Injection is then enabled. Once per
reference cycle the delayed reference edge drives a weak reference branch in the ring's
injection stage inside a short window, which pulls a fraction β of the ring's phase error back.
A replica of the injection stage, fed by the same ring node but never injected, shows where the
ring's own edge would have fallen. The sense flop compares the injected edge with the replica's
and so reads the sign of the correction that injection has just made. The tracker integrates
that sign into the fine code through a first-order sigma-delta modulator, so a drifting ring
never needs a growing correction. In fallback mode injection stays off and the frequency-locked
loop alone holds the frequency.

::

    ref_in ─► reference_receiver ─► ref_clk ─┬──────────────────────────────────► logic clock
                                             └─► delay_line ─► injection_pulse ─► win, edge, arm, reach
                                                  ▲ dly[4:0]       ▲ inj_en, nbias    │
                                                                                      ▼
    coarse[4:0] ─► coarse_dac ─► nbias ─► ring (3 stages, injection stage, replica) ─► ph2 ─► output_buffer ─► clk_out
    fine[6:0]   ─► fine_bank ──► ph2          │ inj, own       ▲ trim[5:0]      │ divider clock
                                              ▼                                 ▼
                    sense_flop (armed by arm) ─► early, hit       divider (TSPC Johnson, /8 or /10) ─► js[4:0], div
                                              │                                 │
                 logic (SystemVerilog): sequencer, counter, tracker and modulator, lock detector, registers

The analog blocks are hand-written SPICE and the logic is synthesisable SystemVerilog under the
top level ``ascilo_control``, clocked by ``ref_clk``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``ref_in``
     - in
     - 100 MHz reference at CMOS levels, into two inverters. The loop bench drives it from a
       50 Ω source with 100 ps edges.
   * - ``clk_out``
     - out
     - 1.0 GHz or 800 MHz output, simulated into the clock spine's input, one
       ``sg13g2_inv_16`` and 60 fF of estimated wire.
   * - ``ref_clk``
     - out
     - received reference, which clocks the logic and the register port
   * - ``rst_n``
     - in
     - asynchronous reset of the logic and the divider, active low
   * - ``write``, ``address[2:0]``, ``write_data[31:0]``
     - in
     - register write, taken at the rising edge of ``ref_clk``
   * - ``read_data[31:0]``
     - out
     - register at ``address``, registered, so it follows one ``ref_clk`` cycle later
   * - ``state[2:0]``, ``locked``, ``lost``, ``failed``
     - out
     - status, as in the status register
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V ±5 %, the reference path, sense flop, divider and logic
   * - ``vdd_ring``, ``vss_ring``
     - supply
     - 1.2 V ±5 %, the ring core and the output buffer, a quiet pin of its own

The analog blocks and the logic exchange the following signals inside the IP.

.. list-table::
   :header-rows: 1

   * - Signal
     - From
     - To
     - Description
   * - ``coarse[4:0]``
     - logic
     - coarse DAC
     - coarse band, a higher code raises the frequency
   * - ``range[1:0]``
     - logic
     - coarse DAC
     - range select, about 0.45, 0.6, 1.0 and 1.85 of range 2's current in the ring
   * - ``fine[6:0]``
     - logic
     - fine bank
     - fine code, a higher code raises the frequency
   * - ``fx[1:0]``
     - logic
     - fine bank
     - fraction units, each one fine LSB, on for whole ring cycles of each reference period
   * - ``trim[5:0]``
     - logic
     - ring
     - load trim of the replica, a higher code moves its fall earlier; mid-scale 32
   * - ``dly[4:0]``
     - logic
     - delay line
     - delay of the injection window after the reference edge
   * - ``inj_en``
     - logic
     - injection pulse
     - injection on; low holds the window off while ``edge``, ``arm`` and ``reach`` keep running,
       sampled as ``arm`` falls, so a change at one reference edge applies to the whole next
       window
   * - ``n10``
     - logic
     - divider, injection pulse
     - 1 for N = 10, 0 for N = 8; at N = 8 the window's second half runs on part of its
       capacitor
   * - ``early``, ``hit``
     - sense flop
     - logic
     - ``early`` = 1 when the replica fell first (injection retarded the edge, so the ring is
       fast); ``hit`` = 1 when that fall lay within the window's reach
   * - ``js[4:0]``, ``div``
     - divider
     - logic
     - Johnson state of the divider and the divided clock, both asynchronous to ``ref_clk``

Registers
---------

Writes are taken at the rising edge of ``ref_clk``. Unused bits read 0, and addresses 5 to 7
read 0 and ignore writes. The reset column gives each field's value after ``rst_n``.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Field
     - Bits
     - Access
     - Reset
     - Description
   * - 0
     - control
     - ``n10``
     - [0]
     - read/write
     - 1
     - N = 10 when 1, N = 8 when 0
   * -
     -
     - ``inj_en``
     - [1]
     - read/write
     - 1
     - injection on when 1, fallback when 0
   * -
     -
     - ``start``
     - [2]
     - read/write
     - 1
     - runs the sequencer; 0 holds it idle
   * -
     -
     - ``manual``
     - [3]
     - read/write
     - 0
     - codes from the preset register, searches and calibration skipped
   * - 1
     - window
     - ``dly``
     - [4:0]
     - read/write
     - 8
     - injection window delay code
   * - 2
     - preset
     - ``coarse``
     - [4:0]
     - read/write
     - 16
     - coarse code in manual mode
   * -
     -
     - ``fine``
     - [14:8]
     - read/write
     - 64
     - fine code in manual mode, where the tracker starts
   * -
     -
     - ``trim``
     - [21:16]
     - read/write
     - 32
     - replica trim in manual mode
   * - 3
     - status
     - ``state``
     - [2:0]
     - read
     - 0
     - sequencer state, see the start-up table
   * -
     -
     - ``locked``
     - [4]
     - read
     - 0
     - lock held
   * -
     -
     - ``lost``
     - [5]
     - read
     - 0
     - a lock was lost; held until the next write of control
   * -
     -
     - ``failed``
     - [6]
     - read
     - 0
     - no band holds the target
   * - 4
     - codes
     - ``coarse``
     - [4:0]
     - read
     - 16
     - coarse code in use
   * -
     -
     - ``fine``
     - [14:8]
     - read
     - 64
     - fine code in use, the modulator's output while tracking
   * -
     -
     - ``trim``
     - [21:16]
     - read
     - 32
     - replica trim in use
   * -
     -
     - ``fraction``
     - [28:24]
     - read
     - 10
     - fraction k in use, 0 to 2N - 1 unit-cycles of the fraction units a reference period
   * - 5
     - calibration
     - ``count``
     - [5:0]
     - read/write
     - 32
     - sign count of one trim step of the sense calibration; 0 counts as 1

Any write of the control register restarts the sequencer from the idle state and clears
``locked``, ``lost`` and ``failed`` on the next edge, so a change of N or of the mode never
leaves a stale lock. After reset ``start`` is 1, so the part starts by itself.

Modes
-----

Injection on
~~~~~~~~~~~~

With ``inj_en`` set, the sequencer enables injection after the searches with the trim at
mid-scale, and the tracker moves the fine code by the sense flop's sign on every cycle that
hits. After capture the tracker calibrates the sense with injection on: it settles with
injection every cycle and with injection on alternate cycles, averages each settled code with
its fraction over 16 samples, moves to the zero-drift code 2 × code₂ − code₁, and searches the
trim there, ``count`` signs a step, until the sense reads zero. Lock is declared only after the
calibration, which repeats every 2¹⁶ reference cycles while locked. A cycle whose window was
held off is neither a hit nor a miss. On cycles
that miss, the tracker holds the fine code 4 LSB above the searched code, so the ring runs
about 0.3 % fast and its phase slides into the window's reach. Locked is set at the end of a
64-cycle window in which every cycle hit, the fine code stayed within ±2 LSB, both signs
appeared in each 16-cycle slot and the ring count was N × 64 within ±2. Once locked, 16 misses
in a row, 256 equal signs in a row, a count outside N × 64 ± 2, or a fine code of 0 or 127
raise ``lost`` and restart the sequencer from the coarse search.

Fallback
~~~~~~~~

With ``inj_en`` clear, the window stays off and the tracker is frozen. After the searches the
frequency-locked loop counts 64-cycle windows and steps the fine code by one LSB against each
window that counts fast or slow. Locked is the last window's count within N × 64 ± 2, and only
a step past code 0 or 127 starts a new search, so a slow drift of supply or temperature that
carries the fine code to either end restarts the search, and the output is lost until the part
locks again. The output then carries the free-running ring's jitter, whose model estimate
is in the fallback table below.

Manual
~~~~~~

With ``manual`` set, the coarse code and the trim come from the preset register, the searches
and the calibration are skipped, and the tracker starts from the preset fine code. In manual fallback
the codes stay at the preset. A lock loss in manual mode restarts from the preset.

Start-up
--------

The sequencer runs on ``ref_clk``. Its searches count ring cycles from the divider's Johnson
state, sampled through two flip-flops at every reference edge, and each step sets one bit,
counts, and clears the bit again when the ring ran fast. The counts below are in reference
cycles, as set in the RTL.

.. list-table::
   :header-rows: 1

   * - State
     - Name
     - Action
     - Waits for
   * - 0
     - idle
     - codes at 16, 64 and 32 (or the preset in manual mode), injection off
     - ``start``
   * - 1
     - settle
     - bias and DAC settling
     - 100 reference cycles
   * - 2
     - coarse
     - binary search of the coarse code with fine at 64
     - five 16-cycle counts (19 cycles a step)
   * - 3
     - fine
     - binary search of the fine code, then the neighbour band if the result lies within 8
       codes of either end
     - seven 64-cycle counts (67 cycles a step), repeated in a neighbour band
   * - 4
     - calibrate
     - injection on with the trim at mid-scale, capture, and the sense calibration with
       injection on
     - 360 to 420 cycles with 32 signs a trim step
   * - 5
     - track
     - injection on and the tracker running, the calibration repeated every 2\ :sup:`16`
       cycles in lock, or fallback stepping
     - a lock loss, or a write of control
   * - 6
     - failed
     - no band holds the target; codes held, injection off
     - a write of control

A fine result of 0 or 127 moves the coarse code one band that way and searches again. At coarse
code 0 or 31, or where a gap lies between two bands, the sequencer stops in the failed state.
Before lock, a fine code of 0 or 127, or 16 count windows without lock, restarts the search
without raising ``lost``. The cold-start lock time is in the injection-on table below.

Electrical characteristics
--------------------------

Every circuit figure in the tables comes from the schematic with estimated wire loads. The ring
core is drawn and extracted, but the loop does not run on the extracted core yet, so the only
figures from an extracted layout are the core's own, given below the tables. Model figures come
from the phase-domain model, whose parameters the model bench measures on the schematic's blocks
at the same corner. Random jitter is an estimate from device noise and simulated sensitivities,
never the jitter of a noiseless run. The logic figures come from the RTL in Icarus. The power is
that of the analog blocks, and of the routed logic where it says so. The injection and loop
benches run at window delay code 8.

.. include:: datasheet_tables.rst
   :start-after: .. part: characteristics
   :end-before: .. part: drawn core

Drawn ring core
~~~~~~~~~~~~~~~

The ring core alone, extracted with capacitance only, from ``signoff run
signoff/ring_core.toml`` in the same CI run. Both configurations simulate the extraction with its
parallel fingers merged into devices with ``m`` (1263 fingers into 205 devices, every capacitor
kept) under ngspice's KLU solver, and the core bench reads Magic's unmerged netlist beside it at
every corner. The core bench drives its codes from kit buffers,
loads its outputs as the tuning bench does, and times 8 cycles after 8 for settling. Its highest
frequency is range 3's at the top codes and its lowest range 0's at the bottom codes, as in the
tuning bench. A further
run puts the divider on ``divider_clock`` at N = 10 and range 2, coarse 19, fine 87, and reads
the smallest swing of ``divider_clock`` in a ring cycle and the ring cycles in each period of
``div``. The core_dnl bench runs every band of every range at fine 0 from its own operating
point, with its inputs from sources, and reads 8 cycles after 10, whose two halves must agree
within 0.2 %; its DNL column is the least and the largest over the four ranges, each range's
mean step taken end to end, with nominal devices. The
schematic columns are the tuning bench's in the IP's run. The core's area and its wiring
capacitance are signoff's figures of the drawn core, and the wiring on ph0 and on the replica's
node, which must match, the core bench's.

.. include:: datasheet_tables.rst
   :start-after: .. part: drawn core
   :end-before: .. part: closed loop

Model at 800 MHz
~~~~~~~~~~~~~~~~

The model's rows at N = 8 stand in the tables above beside those at N = 10, from the same run.
With the window's second half shortened at N = 8 the injection map has one falling crossing a
ring period at every corner and both N, and the lock time at 800 MHz is met at every corner. The
integrated jitter at 800 MHz still misses its row at ff_1v26_m40c and tt_1v20_25c, most of it
from the DAC; the notes of those rows give the reasons that ``signoff/pending`` records.

Closed-loop runs
~~~~~~~~~~~~~~~~

The loop bench runs the specification's two-run form at every corner and N. The tracker and the
fraction decoder settle around the cycle plant fitted to the bench's own block runs, from the
searched codes 2 LSB off and a phase error of at least 100 ps. The transistors then start in
lock at their own zero-drift code, which the bench's runs in steady injection give, with the
tracker's registers and the trim that the bench's own search in steady injection found, and give
the jitter, spur and power over 40 read cycles at N = 10 and 20 at N = 8. The jitter and spur
rows are judged at N = 10; the figures at 800 MHz are printed, not judged. At tt_1v20_25c and
N = 10 a carry that leaves the effective code unchanged is made inside the read cycles by writing
(i − 1, k + N) into the tracker, and the bench fails if none happened; the whole acquisition on
transistors from the phase error is kept there too. Lock in this form is the count N every cycle,
the tracker's correction of the right sign every cycle, a hit every cycle and the output's phase
in its band. ``doc/notes/loop_two_run_form.md`` describes the form.

.. include:: datasheet_tables.rst
   :start-after: .. part: closed loop
   :end-before: .. part: end

With every part of the loop bench at 200 steps a ring cycle in place of the sign-off run's 50 and
100, the deterministic jitter at tt_1v20_25c and 1.0 GHz reads 10.80 ps and the reference spur
−54.47 dBc, against 4.31 ps and −63.88 dBc for the sign-off run's own steps on the same tree
(``make step-check``, sim 5d6b1a8, on the first divider).

The held-code error is the largest difference between the code applied over a reference period,
read from the bank's lines and the fraction units' on-time, and the logic's code, over the periods
whose integer and k equal the period's before; the loop bench fails above 0.01 LSB. At 800 MHz
and tt_1v20_25c the loop read 2.13 ps and −65.13 dBc over 40 cycles in lock (``make window-n8``,
sim 60ec35b), beside the 20 cycles above.

Supply
~~~~~~

The ring core and the output buffer run from ``vdd_ring`` and ``vss_ring``, with 96 pF of MIM
inside the core. The loop bench feeds every supply pin through 1 nH and 0.5 Ω, puts the logic's
decoupling cells (364 pF) on ``vdd`` and draws the logic's 38.1 pC from ``vdd`` after each
reference edge. That draw puts 147 to 169 mV peak to peak on ``vdd`` and 1.2 to 2.2 mV on
``vdd_ring``, and every jitter and spur figure above is taken on these networks. With the output
buffer on ``vdd`` the deterministic jitter at ``clk_out`` read 49 ps at tt_1v20_25c, since the
buffer's delay followed the ringing of ``vdd`` (sim a12bfbb).

The ring's frequency follows its supply. At the 1.0 GHz codes it moves 0.54 % per 10 mV at
tt_1v20_25c, 1.00 % at ss_1v14_125c and 0.21 % at ff_1v26_m40c (tuning bench, CI a71db9e), so
each millivolt that changes slower than the tracker can follow adds 5.6 ps of drift a reference
period at tt and about 10 ps at ss, which injection must hold within its 29 to 42 ps. A step of
the supply with a 1 ns edge keeps every cycle hit and the count N over the 40 cycles after it up
to +5 mV and −7.5 mV at tt_1v20_25c and 1.0 GHz, and loses lock at +7.5 mV and −10 mV (``make
supply-step``, sim ea682ed, on the former shared supply; not rerun on ``vdd_ring``). Steps and slow noise on the ring's supply must therefore stay under
5 mV peak at typical, and under about half that at the slow corner, which was not simulated.

The reference path from ``ref_in`` to the injection edge, 0.96 ns at tt_1v20_25c, moves −1.07 ps
per millivolt of ``vdd`` (−1.57 at ss_1v14_125c, −0.68 at ff_1v26_m40c; pulse bench, sim 3fe717a).
Inside the tracking bandwidth the output follows it almost one to one, so 1 mV rms of noise on
``vdd`` costs about 1 to 1.6 ps rms of jitter, which the model's budget does not carry. The
logic's draw repeats each reference period, so the tracker removes its mean, and what is left
shows in the deterministic jitter and the spur.

What was not run
----------------

* The ring core with its injection stage, replica, trims, fine bank and DAC is drawn and
  extracted, but the loop does not run on it. The extracted core runs slower than the schematic,
  as its table shows, so the DAC's unit current and the fine step are to be re-centred before
  the loop benches run on it.
* On a scratch configuration with the drawn core in place of the ring, DAC and fine bank, every
  bench ran at tt_1v20_25c, but the loop bench stopped in the trim's calibration, since the drawn
  ring's stable point lies 71 ps past the window's close (sims eef42d4 and d8d5e38).
* The divider's ``div`` falls as the Johnson state enters N / 2 + 1, where the fraction decoder
  expects the state entering 0. Every bench makes ``div`` from ``js``; no bench has the product's
  ``div`` driving the logic.
* With the whole ``ascilo_control`` in d_cosim against the schematic blocks, taking ``div`` from
  the divider's pin, lock was not always declared at tt_1v20_25c although every cycle hit; the
  cause is not isolated, and the case is open beside the divider's ``div`` phase. In the loop
  bench the tracker and the fraction decoder settle around the cycle plant, and the transistors
  start in lock from their state. The sequencer and the lock detector run around the model's plant in
  Icarus, which gives the cold-start lock time, and the calibration with injection on is proved
  in the logic bench on noiseless plants.
* In fallback, the transistors run only the loop bench's free run at the searched codes, which
  gives the frequency error; the period jitter in fallback is the model's estimate.
* The injection and loop figures were taken at window delay code 8, the window register's reset
  value. Other delay codes have not been run on transistors.
* The agreement bench runs at N = 10 alone.
* The tones of the tracker's modulator below 100 MHz offset have not been measured.
* Mismatch was simulated only for the coarse DAC's DNL, in 10 samples at the typical corner, on
  the schematic; the drawn core's DNL is read with nominal devices at fine 0 alone.
* No bench follows a temperature ramp through a repeat of the calibration on transistors.
* The supply requirement above comes from the ring's pushing, one supply-step search at
  tt_1v20_25c and N = 10 on the former shared supply, and the reference path's delay per
  millivolt. The regulator for the ring's supply is not built (*Design review*, findings 30, 31,
  35 and 36).
* The bias headroom row is missed at every corner: at the top codes the mirrors and starve
  devices leave saturation at 1.14 V.
* The sense calibrated at −40 °C and read at 125 °C runs outside the sign-off run
  (``make temperature-offset``), and the comparison with every part at 200 steps a ring cycle
  (``make step-check``) found the jitter 6.5 ps and the spur 9.4 dB apart, so the sign-off run's
  jitter and spur carry that uncertainty; ``signoff/pending`` records both.
* Outside the sign-off corners, only the tuning and bias benches ran again with the DAC's narrower
  ranges (sims 930e11a), as recorded in *Crossings of the corner ranges*; the drawn core has not
  run at the crossings.

Plots
-----

``make plots RUN=DIR`` draws the plots of the tuning, loop and injection benches from the same
CI run as the tables, and their titles name that run; it copies the model's phase-noise plot
from that run's folder.

.. figure:: plots/tuning.png

   Frequency of every coarse band at fine codes 0 and 127 at the three corners, from the
   tuning bench.

.. figure:: plots/lock_transient.png

   Injected fall after the reference edge and fine code of the whole acquisition on
   transistors, tt_1v20_25c, N = 10, from the loop bench.

.. figure:: plots/injection_map.png

   Phase-transfer map at tt_1v20_25c, N = 10, from the injection bench. The slope of the locking
   branch through zero gives β, and crosses mark falls outside the window's reach.

.. figure:: plots/injection_map_ff_n8.png

   Phase-transfer map at ff_1v26_m40c, N = 8, from the injection bench.

.. figure:: plots/phase_noise.png

   Phase noise by source at tt_1v20_25c with injection on and off, a model estimate from the
   model bench in the same run as the tables, on the constant-gm reference of 24 copies.

.. figure:: plots/ring_core_layout.png

   The drawn ring core, rendered from the GDS that ``layout/ring_core.py`` writes. Device rows
   stand on the right, bottom up the fine bank, the ring with its injection stage and replica,
   the trims, the DAC and its reference, and the trunks that join the rows run on Metal5 at the
   left edge, where the ports are labelled. The supply's MIM decoupling, 40 tiles of 40 µm ×
   40 µm, stands above the rows.
