Logic
=====

The logic sets the ring's codes from reset, enables injection, tracks the fine code and its
fraction and reports lock. It is synthesisable SystemVerilog in ``rtl/``, one module a file
except the fraction decoder's gates, which share its file, under the top level
``ascilo_control``. Everything runs on ``ref_clk`` except the guard counter and the register
that drives the fine bank's integer bits and the fraction's windows, which run on the divider's
``div`` output, and three flops that take the sense flop's decision and a move's acknowledge at
the falling edge of ``ref_clk``. Every flip-flop has an
asynchronous reset, so every output is defined from reset.

.. list-table::
   :header-rows: 1

   * - Module
     - Function
   * - ``ascilo_control``
     - top level, the fine-code multiplexer between search and tracker
   * - ``ascilo_sequencer``
     - start-up sequence, range and searches, the calibration's start and repeat, fallback
       stepping, restarts
   * - ``ascilo_counter``
     - ring-cycle count from the Johnson state, with the divided-clock guard
   * - ``ascilo_tracker``
     - tracking of the fine code and its fraction from the sense flop, with the sigma-delta
       modulator, and the sense calibration with injection on
   * - ``ascilo_fraction``
     - the two fractional units' windows, decoded from the Johnson state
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
     - the sense flop's decision, taken at the falling edge of ``clk``
   * - ``js[4:0]``, ``div``
     - in
     - the divider's Johnson state and divided clock, both asynchronous
   * - ``range[1:0]``
     - out
     - the DAC's range select, picked with the plan's nominal scales 0.7, 0.85, 1.0 and 1.2;
       the DAC's ranges carry about 0.45, 0.6, 1.0 and 1.85 of range 2's current in the ring
   * - ``coarse[4:0]``, ``fine[6:0]``, ``trim[5:0]``
     - out
     - DAC code, fine-bank code and replica trim (mid-scale 32)
   * - ``fx[1:0]``
     - out
     - the fine bank's two fractional units, each high for whole ring cycles of every divider
       period
   * - ``dly[4:0]``
     - out
     - injection window delay
   * - ``inj_en``
     - out
     - the injection pulse's ``en``, held low on alternate cycles while the calibration skips
       injections; the pulse samples it as ``arm`` falls, for the next window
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
     - ``coarse`` [4:0], ``range`` [6:5], ``fine`` [14:8], ``trim`` [21:16]
     - read/write
     - 16, 2, 64, 32
   * - 3
     - status
     - ``state`` [2:0], ``locked`` [4], ``lost`` [5], ``failed`` [6]
     - read
     - 0
   * - 4
     - codes
     - ``coarse`` [4:0], ``range`` [6:5], ``fine`` [14:8], ``trim`` [21:16], ``fraction``
       [28:24]
     - read
     - 16, 2, 64, 32, 10
   * - 5
     - calibration
     - ``count`` [5:0], the sign count of one trim step (0 counts as 1)
     - read/write
     - 32

Any write of the control register restarts the sequence from reset and clears ``locked``,
``lost`` and ``failed`` on the next edge, so that a change of N or of the mode never leaves a
stale lock. ``start`` is a level. After reset it is 1, so the part starts by itself, and a
write with ``start`` at 0 holds the sequencer idle. ``lost`` stays set from a loss of lock
until the next write of the control register. With ``manual`` set, the range, coarse code and
trim come from the preset register, the searches and the calibration are skipped, and the
tracker starts from the preset fine code. In manual fallback the codes stay at the preset.

The addresses of the registers that existed before stay where they were, so the calibration
register takes address 5. The range sits next to the coarse code, so bits [6:0] of the preset
and codes registers hold the DAC's whole code. A preset written with bits [6:5] at 0 selects
range 0, which runs the ring at 0.7 of range 2.

The fraction field has 5 bits, because k reaches 19 at N = 10; the register table of the
architecture (Logic) shows 4 bits.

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
     - a count at range 2 and code 16 that picks the range, then the binary search of the
       coarse code with fine at 64, 16-cycle counts, again in the next range after a search
       that ends at code 0 or 31
     - 19, then 5 × 19 a range
   * - 3
     - fine
     - binary search of the fine code, 64-cycle counts, then the neighbour band
     - 7 × 67, once more for a neighbour
   * - 4
     - calibrate
     - injection on with the trim at mid-scale, capture, and the sense calibration
     - 360 to 420 with 32 signs a trim step, about 200 with one
   * - 5
     - track
     - injection on and the tracker running, the calibration repeated every 2\ :sup:`16`
       cycles in lock, or fallback
     - until lost
   * - 6
     - failed
     - no band of the last range that way holds the target, codes held, injection off
     - until a control write

The search starts with one count at range 2, coarse code 16 and fine code 64. For a window of
W = 16N ring cycles, a count error e says that this band runs at (W + e)/W of the target, and
the sequencer picks the range whose nominal scale brings the band nearest the target in ratio.
The limits between neighbouring ranges lie at the geometric means of their scales (0.771,
0.922 and 1.095), which gives these count errors.

.. list-table::
   :header-rows: 1

   * - Range
     - N = 10
     - N = 8
   * - 0
     - e ≥ 48
     - e ≥ 38
   * - 1
     - 14 ≤ e < 48
     - 11 ≤ e < 38
   * - 2
     - −13 ≤ e < 14
     - −11 ≤ e < 11
   * - 3
     - e < −13
     - e < −11

When range 2 is picked, the count also serves as the first step of the coarse search, so a
start in range 2 takes no longer than before. Otherwise the coarse search starts again at code
16 in the range picked. A band that runs more than a quarter away from the target is read by
the guard, in steps of N, so from 25 % fast up to the limit of range 0 (29.6 % at N = 10,
29.7 % at N = 8) the count can pick range 0 where range 1 lies nearer, depending on the
count's phase. Range 0 then puts code 16 at 0.87 to 0.91 of the target, and a search that still
ends at code 31 moves to range 1.

Each search step sets one bit, counts, and clears the bit again when the ring ran fast. The
coarse search ends on the highest band whose mid-scale frequency is not above the target, and
the fine search on the highest code that is not fast, within one count (0.16 % at N = 10,
0.20 % at N = 8).

A coarse search that ends at code 31, every count slow, or at code 0, every count fast, moves
the range one step that way and searches again from code 16. Once it has moved, the range
moves on only the same way, so a start makes at most three moves. In range 3 a search that
ends at 31, in range 0 one that ends at 0, and a search that ends against the way of the last
move go on to the fine search.

The fine result then decides on the neighbour band.

* A result at 0 or 127 moves the coarse code one band that way and searches the fine code
  again. At coarse code 0 or 31 the range moves one step that way, as after a coarse search,
  and the search starts again from the coarse search. Only in the last range that way, or
  against the way of the last move, does the sequencer stop in the failed state. If the new
  band also ends at the same end, the move repeats, and if it ends at the other end (a gap
  between two bands) the sequencer also stops in the failed state.
* A result within 8 codes of either end also tries the neighbour band that way, unless the
  band is 0 or 31, and keeps whichever result lies nearer mid-scale. A neighbour result at 0 or
  127 is never kept.

Fallback goes from the fine search to the track state at once. With injection the sequencer
enters the calibrate state, turns injection on with the trim at mid-scale and asks the tracker
for a calibration. It moves on to the track state when the calibration has ended, and lock can
be declared only there. In the track state, while locked, it asks for a calibration again after
every 1024 count windows of 64 cycles, 2\ :sup:`16` reference cycles, counted from the end of
the last one. The state stays 5 and ``locked`` stays set through a repeat. Every restart of the
search, after a loss of lock, a calibration that does not lock, or a fallback step past an end
of the fine range, picks the range again from a count at range 2.

Calibration
-----------

The sense chain's offset δ enters the correction one to one, so the tracker settles where
injection corrects δ every cycle. The calibration finds the code at which the ring does not
drift and trims the replica until the sense reads zero there. It runs in the tracker, in four
phases.

.. list-table::
   :header-rows: 1

   * - Phase
     - Injection
     - Action
     - Ends
   * - every
     - every cycle
     - capture and settle, then sum fine × N + k over 16 cycles that hit
     - after 16 hits in the tracking gear and the 16 codes
   * - alternate
     - on alternate cycles (``inj_en`` low on odd cycles)
     - the settle gear again from its first step, then sum the codes of 16 injected cycles
       that hit
     - as above
   * - move
     - every cycle
     - integrated code set to 2 × code\ :sub:`2` − code\ :sub:`1`, the integrator held and
       the modulator running
     - after 12 cycles
   * - search
     - every cycle
     - binary search of the trim from code 32, MSB first, one step a ``count`` of injected
       cycles that hit; a majority of early signs clears the bit
     - after bit 0

With injection every cycle the correction is the ring's drift d\ :sub:`1` and the tracker holds
it at −δ. With injection on alternate cycles the correction is twice the drift, so d\ :sub:`2` =
−δ / 2, and the phase error before an injection is the same in both regimes. The drift is
linear in the code, so 2 × code\ :sub:`2` − code\ :sub:`1` is the code without drift, whatever
δ and β are. The sums are one signed register, which takes the first regime's codes negated and
the second's doubled, and ends in 1/16 of a fraction step. Shifted by four bits it is the
integrated code, so the move loses nothing of the average.

At the zero-drift code only the modulator runs, so k dithers to the averaged value. Its leaky
residue gives no dither for a remainder under 0.16 of a fraction step, 0.1 ps of drift at
N = 10. A higher trim code lightens the replica and moves its fall earlier, so a majority of
early signs clears the bit. The search ends on the highest code that does not read early, which
leaves up to one trim step, 0.75 ps, on one side. Tracking then goes on from the zero-drift code
in the tracking gear.

A cycle whose window was held off is neither a hit nor a miss. The injection pulse samples
``inj_en`` as ``arm`` falls, so ``inj_en`` set at one edge opens the window of the next edge,
whose decision the logic takes at the edge after. A flop in ``ascilo_control`` carries
``inj_en`` over that edge beside the decision, and the tracker and the lock detector take no
sample, no sign and no miss from a cycle whose flop reads 0. This also covers the first cycle
after injection comes on.

A reset, a write of the control register or a restart of the search ends the calibration
wherever it is, since the tracker then loads its preset, and the trim returns to 32. The lock
detector runs through the calibrate state, so a calibration that does not end within 16 count
windows restarts the search.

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

The tracker integrates the sense flop's sign into a code with 8 fractional bits and gives the
pair of the fine code and the fraction k, whose effective code is fine + k/N. A sign of 1 (ring
fast) moves the code down. The integrated code counts 1/256 of a fraction step, 1/N LSB, so its
increments are the same multiples of 1/256 LSB as those of the integer tracker before it, and it
reads as fine + (k − N)/N, the fine code with the fraction at mid-range. A first-order
sigma-delta modulator, whose residue leaks by 11/16 a cycle, quantises it to fraction steps once
per reference cycle.

The integer code carries only when k would leave 0 to 2N − 1. k = 2N becomes fine + 1 with
k = N, and k = −1 becomes fine − 1 with k = N − 1. This is one LSB of hysteresis, so the
steady dither moves k alone and never crosses an integer code. At the ends of the fine range
the pair stops at fine 0 with k = 0 and at fine 127 with k = 2N − 1.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Meaning
   * - ``STEP_SETTLE``
     - 128
     - first increment, 1/2 LSB a sign taken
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
   * - ``CAPTURE_CYCLES``
     - 8
     - hits that hold the code while injection pulls the phase in
   * - ``CALIBRATE_WAIT``
     - 16
     - hits in the tracking gear before a calibration regime's codes are summed
   * - ``CALIBRATE_SUM``
     - 16
     - codes summed in each regime
   * - ``CALIBRATE_MOVE``
     - 12
     - cycles at the zero-drift code before the trim search

While tracking is off the tracker loads the searched code with k = N. Only cycles that hit are
integrated, and the first eight hits after a load only hold the code, because while injection
pulls the phase in the sign reads the pull and not the ring's frequency. Before this first
capture, a cycle that misses outputs the preset plus 4 LSB (at most 127) with k = N, holds the
integrator at the preset and starts the capture again. The ring then runs 0.3 % fast, so its
phase slides into the window by about 30 ps a cycle. Once captured, a miss holds the code, the
fraction, the gear and the integrator, so one reference edge that comes late, early or not at
all does not throw away what the tracker has learned. Sixteen misses in a row still end a lock
in the lock detector.

The settle gear's steps and kicks are larger than one fraction step, so each of its codes goes
to the ring as a move, which the ring takes 1.5 to 2.5 reference periods after the edge that
made it and which the crossing sees acknowledged about four periods after that edge. A sign
decided in that time still reads the code before the move. While the crossing's ``pending``
says that the last move is not yet acknowledged, a hit in the settle gear is therefore taken
like a cycle whose window was held off. The code, the integrator, the modulator, the gear and
the run of equal signs hold, and the calibration counts no sample. The first sign taken after
the acknowledge reads a phase error built up over a whole period at the new code, so the
settle gear takes one sign about every fifth cycle and its steps no longer pile up on stale
signs. Capture, the
calibration's move and trim search and the tracking gear, whose steps cross as one bit, do
not wait.

``early`` and ``hit`` are taken by two flip-flops at the falling edge of ``ref_clk``, halfway
between two decisions, because the sense flop's latch reopens when ``arm`` rises, soon after the
rising edge, and at the slow corner the logic's clock tree reaches its flops later than that.
The tracker, lock detector and sequencer take them at the next rising edge, so a decision at
injection n still changes the code at edge n + 1. The tracker reaches these flops through half a
period, so it works out the next state for both signs from its registers, and the sign only
chooses between the two. The choice is written as masks rather than a multiplexer, because
synthesis otherwise moves the multiplexer ahead of the two results' adders.

Fraction
--------

``ascilo_fraction`` switches the fine bank's two fractional units, each equal to the least
significant unit, so that together they are on for k of the 2N unit-cycles of every divider
period. Each unit's window is a run of whole ring cycles of the Johnson state: unit 0 from state
3 and unit 1 from state N/2 + 3, half a period later. A window of L states from state s is on
while b(s − 1) is high and b(s + L − 1) low, for L up to N/2, or while b(s − 1) or
b(s + L − 1 − N/2) is high, for longer windows, where b(x) is ``js[x]`` below N/2 and its
inverse above. Each length has its own two-input gate of ``js`` bits, and a tree of
multiplexers steered by the registered length picks one, so a window's start and end pass
through the same gates. Only one ``js`` bit changes a ring cycle and the steering changes only
at ``div``, so a window changes at most once a ring cycle. The gates and multiplexers are
modules that synthesis keeps whole (``keep_hierarchy``), each a single cell, because merged
into larger logic a ``js`` bit reached ``fx`` through paths that glitched.

The bank's integer bits and the two lengths load together from one register at the falling
edge of ``div``, as the state enters 0, from the code that the crossing below delivers, so k
never changes a window in the middle of a period and a carry reaches the ring's integer and
its fraction in the same ring cycle.

With the lengths loaded at the boundary into state t, a unit makes a runt pulse exactly when
its old output before the boundary equals its new output after it and differs from its old
output after it, which needs its old window to end or begin at t. No window begins or ends at
the boundaries into states 0, 1 and 2, so any change of k, of any size, is free of runt
pulses. Through states 0 and 1 each unit shows a flop loaded with its window's value there, so
the steering has two ring cycles to settle and its own transients never reach ``fx``, and no
window edge falls on the boundary where the flop hands over. The rule excludes lengths N − 3 to
N − 1 for unit 0 and N/2 − 3 to N/2 − 1 for unit 1, so unit 0 takes N from k = 2N − 4.
Each k takes the split with the least bow inside the period among the lengths left (lengths of
unit 0, unit 1):

.. list-table::
   :header-rows: 1

   * - k
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
     - 16
     - 17
     - 18
     - 19
   * - N = 10
     - 0, 0
     - 1, 0
     - 1, 1
     - 2, 1
     - 3, 1
     - 4, 1
     - 5, 1
     - 2, 5
     - 3, 5
     - 4, 5
     - 5, 5
     - 6, 5
     - 6, 6
     - 6, 7
     - 6, 8
     - 6, 9
     - 10, 6
     - 10, 7
     - 10, 8
     - 10, 9
   * - N = 8
     - 0, 0
     - 1, 0
     - 2, 0
     - 3, 0
     - 4, 0
     - 1, 4
     - 2, 4
     - 3, 4
     - 4, 4
     - 4, 5
     - 4, 6
     - 4, 7
     - 8, 4
     - 8, 5
     - 8, 6
     - 8, 7
     -
     -
     -
     -

The bow is the peak-to-peak deviation of the accumulated unit-cycles from a straight line over
the period. It is at most 2.4 unit-cycles at N = 10 and 2.0 at N = 8, that is 1.75 ps and
1.82 ps of the edges' drift. The architecture bounds the bow at N/4 unit-cycles (Injection and
tracking), 1.8 ps at N = 10, and N = 8 reaches that bound at k = 4 and 12, where one unit
alone is on for half the period. The rules assume that ``div`` changes with
``js[N/2 − 1]`` or after it, and that the steering settles at ``fx`` within two ring cycles,
which the flow's constraints bound. ``fx`` is low from reset until ``div`` first falls.

The decoder alone, through the flow's synthesis step and simulated with the kit's cell models
and the delays of each Liberty from OpenSTA, makes no pulse in any of the 380 changes of k at
N = 10 and 240 at N = 8, at the typical, slow and fast Liberty. The unit-cycles of a period
there differ from k ring cycles by at most 0.08 ns at the typical Liberty (0.15 ns slow,
0.07 ns fast), about 0.06 ps of drift at N = 10, because a window's start and end are a rise and
a fall through the same gates. The routed netlist of the whole logic is not simulated.

Crossing to the divided clock
-----------------------------

The fine code reaches the ring through the divided clock's domain, because the fraction's
windows can change only at the falling edge of ``div`` and the bank's integer must change
with them. ``ascilo_crossing`` in the reference domain sends the effective code
E = N × fine + k, and the receiver in ``ascilo_fraction`` rebuilds the pair and loads it, with
the two lengths, into its falling-edge register. The ``fine`` output of ``ascilo_control``
comes from that register. The tracker keeps its own pair for the lock detector's ±2 LSB test,
its saturation at 0 and 127 and the codes register, and the search's fine code goes the same
way while the tracker is loaded.

A step of one fraction step, a carry included, crosses as an 11-bit Gray word of E. The sender
takes the tracker's code as the coming edge loads it and changes the word at that edge, so a
step leaves at the edge that makes it. The tracker gives the five pairs that edge may load
(held, preset, after an early sign, after a late sign, and the capture detune) with a one-hot
choice, and the sender compares each with the pair sent (k one up or down, or k leaving 0 to
2N − 1 with the integer one down or up and k at N − 1 or N) ahead of the choice, because the
sign and the hit behind the choice arrive half a reference period before the edge. The rising edge of ``div`` samples the word, so a sample inside its
bits' skew reads the old or the new code, and the falling edge loads the pair. The receiver
makes the carry itself with the same hysteresis of one LSB: the integer moves only when k
would leave 0 to 2N − 1, and a code more than one carry away is held, since only a move can
be that far. The sampling flops have half a divided period to resolve.

Every other change is a move: a step of more than one fraction step, a change of the split
at the same code, a change of N, a load of the preset, the search's codes, the settle gear's
larger steps and the calibration's move to the zero-drift code. The sender holds the Gray
word and sets the pair. One reference period later it sets the pair's code E beside it,
worked out from its registers so that the tracker's sign never reaches the adder, and toggles
``request``, and one more period later it moves the word to the pair's code. The receiver
loads the pair and its code at the first falling edge of ``div`` after it sees the request,
ignores the word while the request is open and toggles ``acknowledge`` at a later falling
edge once the word reads the pair's code. A sample caught in the word's jump never equals the
new code, and the request is a reference period older than the jump, so any edge that catches
the jump already ignores the word. The acknowledge passes a falling-edge and a rising-edge
flop of ``ref_clk``, and the sender takes its next step or move after it, with the tracker's
code of that edge. Until then ``pending``, worked out from the sender's registers, tells the
tracker that the move is open. A move takes 4 to 6 reference periods at the reference rate,
and the ring runs the pair from 1.5 to 2.5 periods after the edge that made it.

The receiver keeps E beside its pair, and the Gray words of E and of E ± 1, so it needs no
product N × fine and no adder ahead of its comparisons. The bank's integer has flops of its
own, loaded with the register, so that the outputs carry no other load. From its register it works out the
pairs one step up and down with the carry and the windows' lengths of each, and between the
rising and the falling edge of ``div`` only two 11-bit comparisons with the sampled word choose
between them. During a move the Gray words follow the pair's code from its second falling
edge, before the acknowledge. A word that is neither the
code held nor one step from it is held, since only a move can be further; a receiver that
misses a step, because ``div`` runs slower than the reference by more than a period, holds
until the word comes back within a step or the next move.

A count window opens only once the ring holds the code it counts. The sequencer's start waits
for the crossing's registered ``settled`` flag, which says that after the last edge no move
was open, and so opens the window one cycle after the start at the earliest, at once when only
the coarse code changed. If no acknowledge comes within 12 reference cycles, as when the
divider has stopped, the window opens anyway and the counter's guard, which then counts no
``div`` edges, reads it as slow by the whole window, so the searches go on and never hang.
12 cycles is below the 16-cycle window, so a window that runs on by itself never ends during
the wait. The move stays open until ``div`` runs again, and the receiver then loads the pair
and the sender the tracker's code.

.. list-table::
   :header-rows: 1

   * - Signal
     - Width
     - From, to
     - Meaning
   * - ``code_gray``
     - 11
     - ``ascilo_crossing``, rising edge of ``div``
     - Gray word of E, one bit a step
   * - ``request``
     - 1
     - ``ascilo_crossing``, rising edge of ``div``
     - toggles with each move
   * - ``pair_fine``, ``pair_fraction``
     - 7, 5
     - ``ascilo_crossing``, falling edge of ``div``
     - the move's integer and k, held until the acknowledge
   * - ``pair_code``
     - 11
     - ``ascilo_crossing``, falling edge of ``div``
     - the move's E, set with the request
   * - ``acknowledge``
     - 1
     - ``ascilo_fraction``, ``ref_clk``
     - follows ``request`` once the pair is loaded and the word reads its code
   * - ``settled``
     - 1
     - ``ascilo_crossing``, ``ascilo_control``
     - registered: no move open after the last edge; opens the waiting count window
   * - ``pending``
     - 1
     - ``ascilo_crossing``, ``ascilo_tracker``
     - a move sent whose acknowledge has not been seen; holds the settle gear
   * - ``fine``, ``fraction``
     - 7, 5
     - ``ascilo_fraction``, the bank and the windows
     - the falling-edge register, the pair that the ring runs at, with its E

After reset the sender and the receiver hold fine 64 and k = 10, the tracker's reset code, and
both units stay off until ``div`` first falls and loads the lengths of k.

The code applied over a reference period lags the tracker's by 0.5 to 1.5 periods, depending on
the phase of ``div`` against the reference edge, which start-up fixes. A step makes the code
over one or two periods differ from the tracker's by at most one fraction step, provided the
code does not step twice the same way in two periods. The tracking gear moves the modulator's
input by 2N/256 of a step a cycle and its residue leaks by 11/16, so its output changes by at
most 0.16 + 1.69 < 2 steps in two cycles and never steps twice the same way. A carry changes
the integer over the whole period at the load and the fraction by the windows' split, and the
two together stay within one fraction step at every phase. The regroupings of the two windows
between k = 6 and 7 and between 15 and 16 at N = 10, and between 4 and 5 and between 11 and 12
at N = 8, are not carries: unit 1's window takes or leaves states 0 to 2 there, which no window
may end in, so a period in which the lengths change can read two fraction steps off for the
reference phases at states 3 to 5 (see ``doc/notes/fraction_regroup_step.md``).

The bench counts the code in whole ring cycles. In the routed logic the bank's integer leaves
its register up to 1.5 ns after ``div`` falls, the clock tree included, while the windows'
on-times do not depend on their delay, so in the period of a carry the integer's share moves
by up to that delay over a ring cycle, 1.5 fraction steps at the slow Liberty and 1.0 GHz.

Loop wrapper
------------

``bench/loop_logic.sv`` is the tracker, the crossing and the fraction decoder as the loop bench
runs them in ngspice through d_cosim, built by ``bench/build_logic.sh`` (``make logic``). Its
``fine`` outputs come from the divided domain's register, as in ``ascilo_control``. d_cosim maps one
input and one output vector, most significant bit first. Like ``ascilo_control``, the wrapper
takes ``early`` and ``hit`` at the falling edge of ``ref_clk``, and it takes ``div`` from
``js[4]`` at N = 10 and ``js[3]`` at N = 8. The preset drives the code lines from time 0, the
tracker loads it at the first reference edge after reset and holds it until ``enable`` rises.

.. list-table::
   :header-rows: 1

   * - Vector
     - Bits
   * - inputs, 10 bits
     - ``ref_clk early hit rst_n enable js4 js3 js2 js1 js0``
   * - outputs, 23 bits
     - ``trim5`` to ``trim0``, ``inj_en``, ``coarse4`` to ``coarse0``, ``fine6`` to ``fine0``,
       ``fx1 fx0 settling saturated``
   * - plusargs
     - ``+coarse=``, ``+fine=``, ``+ndiv=`` (8 or 10, 10 when absent) and ``+fraction=``, the start
       fraction (N when absent)
   * - calibration
     - ``+trim=`` (0 to 63, 32 when absent), ``+count=``, the calibration register (32 when
       absent), and ``+calibrate=0``, which holds the calibration off
   * - held start
     - ``+held=1`` with ``+integrated= +residue= +gear= +run= +last_sign=`` and the codes
   * - trace
     - ``+trace=1`` prints the tracker's sampled decision, integrated code, codes and gear at
       each rising edge of ``ref_clk``, then the divided domain's ``applied_fine`` and
       ``applied_fraction`` there
   * - carry
     - ``+carry_at=C`` writes the tracker's code in its other split at reference edge C

The new outputs lead the vector, so the 16 bits that the loop bench maps today are the low 16
bits, unchanged. With the calibration on, the wrapper asks for it at the first edge that
tracks, as the sequencer does on entering the calibrate state, drives ``inj_en`` from the
tracker's skips and carries it over one edge beside the decision, as ``ascilo_control`` does.
It has no sequencer, so it does not repeat the calibration. With ``+calibrate=0``, ``inj_en``
is high at every cycle and the trim stays at ``+trim=``, which a held start forces into the
tracker with its other registers. ``model.rtl_lock.settle`` holds the calibration off unless it
is asked for, and ``bench/logic/settle_tb.sv`` drives the plant's trim and injection from the
wrapper's outputs.

A test (``tests/cases/loop_logic_tb.sv``) drives the vectors as d_cosim would, with a sense
decision that reads the other way from 0.2 ns before each rising edge until 1 ns after it.

Every start forces the crossing's and the receiver's registers to the preset codes as reset is
released, as if the ring had run there for a long time, so the ring runs at the preset from
reset and no move or carry happens at the first edges. A held start also forces the tracker's
registers, and releases all of them before the first reference edge, so the tracker starts in
its tracking gear with capture done. The first edge has no decision before it and holds the
codes. ``bench/logic/settle_tb.sv`` closes the same wrapper around the cycle plant
(``model.rtl_lock.settle``), and the plant runs at the divided domain's code. Its rows give
that code and its last line the tracker's state, which a held start continues;
``tests/test_settle.py`` checks at both N that it continues the run exactly.

At edge C, counted from the first edge after reset as the trace counts them, ``+carry_at=C``
writes the same effective code in the tracker's other split once the edge's update has landed:
(fine − 1, k + N) when k < N, else (fine + 1, k − N). The wrapper prints
``loop_logic carry at edge C fine F1 fraction K1 to fine F2 fraction K2`` once, and a write
that would take fine out of 0 to 127 stops the run with ``loop_logic error``. The tracker's
next code differs from the pair sent in its split, so the crossing moves the ring by request,
and the bank's integer and the fraction change at one falling edge of ``div``. A write at a
k of 0 followed by a step down is the carry down itself and crosses as a step. The loop bench runs the wrapper this way for
its settling run and then starts the transistors in the settled state.

Lock detection
--------------

With injection on, locked is set at the end of a 64-cycle count window in which every cycle hit,
the fine code stayed within ±2 LSB of the window's first code, both signs appeared in each of
the four 16-cycle slots, and the count was N × 64 within ±2. A window that overlaps the
calibration never locks, so lock comes at the end of the first window that lies wholly after
it. Cycles whose window was held off count neither as hits nor as misses and carry no sign,
and the signs of a repeated calibration are left out of the run of equal signs, because the
trim search holds the code. Once locked, any of these ends the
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
count within N × 64 ± 2. Only a step past code 0 or 127 restarts the search, so a slow drift
of supply or temperature that carries the fine code to either end restarts the search, and the
output is lost until the part locks again.

Verification
------------

The logic bench (``bench/logic.py``, ``signoff sim signoff/ascilo.toml logic``) closes
``ascilo_control`` around a cycle model of the analog blocks in Icarus. The model
(``bench/logic/plant.sv``) has the equations of ``model/cycle.py``: the band table with f
linear in the effective code fine + k/N of the divided domain's register, read 0.1 ns after
each edge, and scaled by the range's share of range 2's current, since the frequency goes with
the DAC's current (``range_scale``, the nominal 0.7, 0.85, 1.0 and 1.2 unless the plant gives
its own),
the Johnson state with its changes placed in time within each reference cycle, injection as a
correction of slope β limited to the hold range and acting only within the window's reach, the
sense sign as the sign of the correction plus the sense chain's offset δ (in picoseconds of
correction, at trim code 32) and the trim, and seeded Gaussian ring noise. The injection pulse
samples ``inj_en`` at the falling edge of the reference, so it opens the next window. On a
cycle whose window was held off the ring runs its full drift, and the sign is the plant's
``skip_sign``, early (1), late (−1) or the sign of a draw of its noise generator (0, the
default). The sense decision is unknown from 0.3 ns after the rising edge, when the latch
reopens, until it decides 1.0 ns after the edge. The testbench tells the plant the time to the
next rising edge, so that an edge can come early, late or not at all. A unit test
(``tests/test_logic.py``) drives both models with the same 700 cycles of codes, fractions,
trims, injection every cycle, on alternate cycles and off, phase jumps, drift and shifted and
missing edges, with noise, at N = 10 with each skip sign and at N = 8, all at range 2, and
twice more with the range changed every 53 cycles, over all four ranges at N = 10 and between
ranges 3 and 0 on scales other than the nominal at N = 8. It requires equal
Johnson states, divided-clock edges, signs, hits and open windows and phase errors within
10\ :sup:`-6` ps. Other unit tests there give the plant's new equations known answers: the
window that an enable opens, a skipped window's full drift, the settled correction of d with
injection every cycle and 2d on alternate cycles, and the skip signs.

The corner plants in ``tests/cases/plant_*.json`` hold the band tables of the tuning bench at
each corner at range 2, each naming its run, and ``bench/logic/plant_from_tuning.py`` writes
them from the band run in a run's ``tuning.csv``, from its rows at range 2 where the run has
a ``range`` column. Their injection figures are design values (β = 0.3, hold
range 50 ps, reach 150 ps, trim step 0.75 ps, no offset or noise, skip signs from the noise
generator). Each case of the bench is
self-checking. Throughout every case the bench also requires defined outputs, locked only in
the track state, injection only in the calibrate and track states, no lock declared during a
calibration, the failed flag only in the failed state, no lock while any injected cycle of the
lock window missed, a fraction code that matches the tracker's k, and no count window opened
before the ring holds the code it counts, that is with a move open or the divided domain's
register away from the code sent, unless the wait for the acknowledge ran out. At every edge
that finds a move sent and its acknowledge not yet seen, a hit in the settle gear must leave
the tracker's integrator, residue and gear as they were.

.. list-table::
   :header-rows: 1

   * - Case
     - Plant
     - Passes when
   * - ``lock_CORNER_n10``, ``lock_CORNER_n8``
     - the corner's bands
     - locked within 2000 cycles (20 µs) of reset, held 300 cycles, ring at N × f_ref
   * - ``wide_step``
     - typical, bands above the highest one below the target in the range picked raised to a
       5 % overlap
     - searched in the range picked, neighbour tried from the searched band after its fine
       search saturated, locked in the neighbour band, the only one holding the target, away
       from its ends
   * - ``near_band_end``
     - typical, scaled so that the searched band holds the target at fine 123, at the N, range
       and band that need the least scaling
     - searched in the range picked, neighbour tried from the searched band after a fine
       result within 8 codes of its top, locked in the band above away from its ends, ring at
       N × f_ref
   * - ``target_above_bands``, ``target_below_bands``
     - typical, scaled so that the top of range 3 lies at 0.95 × target, or the bottom of
       range 0 at 1.05 × target
     - failed within 3000 cycles in range 3 or range 0, never locked, failure held
   * - ``range_search_low``, ``range_search_high``
     - typical, scaled so that the bottom of range 1 lies at 1.05 × target, or the top of
       range 2 at 0.95 × target, so that only range 0 or only range 3 holds the target
     - range 0 or 3 picked by the count with no move after it, locked within 2000 cycles in that
       range away from the fine code's ends, the codes register reads the range and the coarse
       code, held 200 cycles, ring at N × f_ref
   * - ``range_move_up``
     - typical, with range 1 at 0.6 of range 2's current in place of 0.85, so that the coarse
       search in range 1, which the count picks, ends at code 31
     - range 1 picked, one move, locked in range 2, as above
   * - ``range_move_down``
     - typical, scaled so that code 16 of range 2 runs at 0.85 × target, with range 3 at 2.2 of
       range 2's current, so that the coarse search in range 3, which the count picks, ends at
       code 0
     - range 3 picked, one move, locked in range 2, as above
   * - ``range_preset``
     - typical
     - manual start with injection from a preset in range 3 at the code nearest the target;
       ran in the preset's range and band, the preset register reads back its word and the
       codes register range 3, locked and held 200 cycles at N × f_ref
   * - ``wrong_n``
     - typical, manual codes for 0.8 GHz at N = 10 with injection, in range 2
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
   * - ``sense_offset_8ps``, ``calibration_n10_OFFSET``, ``calibration_n8_OFFSET``
     - typical, sense offset 8 ps, and −14, −5, 0, 5 and 14 ps at N = 10 and 8
     - locked within 2000 cycles; the code moved to lies within 3/2 of a fraction step of the
       plant's zero-drift code (0.15 LSB at N = 10, 0.1875 LSB at N = 8); the residual, the
       correction left where the sense reads zero at the calibrated trim, is within 1.7 ps; the
       mean correction over 256 cycles after lock is within 1.7 ps
   * - ``calibration_count_1``
     - typical, sense offset 5 ps, calibration register written to 1
     - as above
   * - ``calibration_skipped_early``, ``calibration_skipped_late``
     - typical, sense offset 5 ps, every skipped cycle reads early or late
     - as above
   * - ``calibration_reset``
     - typical, sense offset −5 ps
     - reset during the alternate regime; the calibration stopped, trim 32 and injection off
       after it, then calibrated and locked as above
   * - ``calibration_n_change``
     - typical, sense offset 5 ps
     - N = 8 written during the trim search; calibration stopped and injection off, then
       calibrated and locked at 0.8 GHz as above
   * - ``calibration_repeat``
     - typical, sense offset 5 ps, raised to 8 ps once locked
     - a second calibration 2\ :sup:`16` to 2\ :sup:`16` + 128 cycles after the first ended,
       locked on every cycle, and the new offset calibrated as above
   * - ``outside_random_signs``, ``outside_constant_sign``
     - typical, sense noise 4 ps or none
     - phase set 20 ps past the reach at injection on; at least 10 misses with random or
       constant signs, then captured and locked within 600 cycles without a restart
   * - ``fraction_n10``, ``fraction_n8``
     - none, the decoder alone
     - for every k, the unit-cycles of a period add up to k, each unit switches at most twice a
       period and the windows start half a period apart; for every change of k, no unit
       changes twice in one Johnson step
   * - ``edge_missing``, ``edge_early``, ``edge_late``
     - typical
     - 400 cycles after lock, one reference edge left out, 300 ps early or 300 ps late; over
       the 200 cycles after it the effective code moves by at most 1 LSB from its mean over the
       64 cycles before, and the loop stays locked
   * - ``settle_wait_n10``, ``settle_wait_n8``
     - typical
     - locked within 2000 cycles and held 200; the settle gear found a move open at least once,
       and held then, as in every case

The fraction cases drive ``ascilo_fraction`` as the divider and the tracker would, the Johnson
state at 1 ns a ring cycle at N = 10 and 1.25 ns at N = 8. ``div`` follows the Johnson state's
change by 0.05 ns, a clock-to-q delay, and then by 1.5 ns, the settling the lengths may take.
Each k is set by a move, as ``ascilo_crossing`` makes it, held for four periods and the last
is checked. Then every change of k (380 at N = 10, 240 at N = 8) is made by a move whose
request is set at seven times around the rising edge of ``div``, the Gray word following a
reference period later, half of the words with their bits changing 10 ps apart. A change of ``fx`` counts once it has
lasted 1 ps, so the zero-width steps of a zero-delay simulation are left out. A table entry
whose window ends at the boundary into state 0, 1 or 2 makes the case report runt pulses or
periods with the wrong number of unit-cycles.

The carry cases (``carry_n10``, ``carry_n8``) drive a copy of ``ascilo_crossing`` and
``ascilo_fraction`` alone, with a ring of exactly N cycles a reference period whose Johnson
state at the reference edge is each of the N slots in turn. Its state boundaries fall 0.15 of
a ring cycle after the edge, so for one slot ``div`` rises inside the Gray word's skew, which
the case's copy of the receiver's input spreads over 0.3 ns by delays of 0 to 0.3 ns on its
bits. The case sets the tracker's next pair before each edge: a walk from k = 2 across the
carry down and back, and from k = 2N − 3 across the carry up and back, a step every second
period, each followed by the dither of every period on both sides of the carry. It requires
that every step leaves as one bit of the word and none as a move, and that every rising edge
of ``div`` reads a code sent at that edge or the one before. The code applied over each period
is the integer bits plus the two units read in the middle of each ring cycle, and the case
prints the largest difference from the tracker's code in fraction steps, which must be at
most 1.

The ``move`` case is a cold start whose search steps and calibration cross by request; it
counts the moves and the windows that waited for an acknowledge, and fails if none waited or
any opened on the time-out. The ``settle_wait`` cases are cold starts that print the hits the
settle gear waited out and its longest stretch, from the first hit after capture to the
tracking gear, in cycles. In ``divider_stopped`` the plant's Johnson state holds from the
fine search on for 3000 cycles: the windows must keep ending, each on the time-out and read
slow by the guard, and after a write of the control register with the divider running again
the part must lock.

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

``signoff sim signoff/ascilo.toml logic`` on the logic with the range search (sim c0d4753) gave
``failures = 0`` and ``reset_unknowns = 0`` in 48 s on one core. Code 16 of range 2 runs at
1.21, 1.11 and 1.32 GHz on the tt, ss and ff plants, so the count picks range 1 at N = 10 at tt
and ss and range 0 at ff, and range 0 at N = 8 at every corner. Every cold start then takes the
one count more, 1243 cycles at N = 10 and 1246 at N = 8 at every corner, and at ff and N = 8
the search in range 0 needs no neighbour band, where range 2 took 1737 cycles.

.. list-table::
   :header-rows: 1

   * - Case
     - Result
     - Figure
   * - ``lock_tt_1v20_25c_n10``, ``lock_ss_1v14_125c_n10``, ``lock_ff_1v26_m40c_n10``
     - pass
     - 1243 cycles (12.4 µs), ranges 1, 1 and 0, bands 15, 20 and 18 at fine 57, 88 and 99
   * - ``lock_tt_1v20_25c_n8``, ``lock_ss_1v14_125c_n8``, ``lock_ff_1v26_m40c_n8``
     - pass
     - 1246 cycles (12.5 µs), range 0, bands 14, 18 and 11 at fine 51, 76 and 71
   * - ``wide_step``
     - pass
     - range 1, searched band 13 saturated at 127, locked in band 14 at fine 31
   * - ``near_band_end``
     - pass
     - 0.8 GHz in range 0, searched band 4 ended at 125, locked in band 5 at fine 49
   * - ``target_above_bands``, ``target_below_bands``
     - pass
     - failed after 727 cycles, in range 3 at coarse 31 and fine 127, and in range 0 at coarse
       0 and fine 0
   * - ``range_search_low``
     - pass
     - range 0 picked, no move, locked after 1818 cycles (18.2 µs) in band 2 at fine 52, the
       neighbour band tried from band 1
   * - ``range_search_high``
     - pass
     - range 3 picked, no move, locked after 1243 cycles in band 23 at fine 77
   * - ``range_move_up``
     - pass
     - range 1 picked, its search ended at 31, moved to range 2, locked after 1343 cycles in
       band 9 at fine 81
   * - ``range_move_down``
     - pass
     - range 3 picked, its search ended at 0, moved to range 2, locked after 1343 cycles in
       band 24 at fine 76
   * - ``range_preset``
     - pass
     - range 3, band 4, locked at fine 104 from the preset's 105
   * - ``swing_beta025``, ``swing_beta045``
     - pass
     - 2.01 and 1.50 ps peak to peak
   * - ``edge_missing``, ``edge_early``, ``edge_late``
     - pass
     - the effective code moved by 0.105 LSB

The longest cold start is ``range_search_low`` (``lock_time_max_us = 18.18``), whose search in
range 0 also tried a neighbour band. The calibration's residual is at most 0.75 ps and its code
error at most 0.0232 LSB. The swing and edge figures grew from 1.03 ps and 0.05 LSB because the
typical plant now locks in band 15 of range 1, not in band 9 of range 2. The figures below are
those of the logic before the range search.

``signoff sim signoff/ascilo.toml logic --corner tt_1v20_25c`` on the logic with the crossing
(sim 5658dfd) gave ``failures = 0`` and ``reset_unknowns = 0``. The carry cases read a largest
difference of 1 fraction step at every slot at both N (``carry_n10_difference_max = 1``,
``carry_n8_difference_max = 1``), and ``move`` opened 13 windows, 6 of them after waiting up to
5 cycles for an acknowledge, none before it and none on the time-out, over 28 moves.
``divider_stopped`` ended 37 windows in 3000 cycles with the divider stopped, each on the
time-out and read slow. The cold starts lock 64 to 213 cycles later than in the table below,
since every search step now waits for its move: 1223 cycles at N = 10 at tt and ss, 1287 at
ff, 1290 at N = 8 at tt and ss and 1801 (18.0 µs) at ff, against the specification's 20 µs.
The calibration's residual is at most 0.5 ps and its code error at most 0.0168 LSB, and the
edge cases move the effective code by 0.05 LSB. The deliberate test bug
``tests/faults/lost_on_16_signs.patch`` applies to an export of commit 6445258 (``git apply
--check``) and, run with ``python3 bench/logic.py`` on the patched export, gives
``failures = 2`` (``ring_noise`` and ``calibration_repeat``). The figures below are those of
the logic before the crossing.

With the settle gear waiting for its moves (commit 14dfaf6, ``python3 bench/logic.py``) every
case passes. The cold starts lock after 1223 cycles at N = 10 at every corner, 1226 at N = 8 at
tt and ss and 1737 (17.4 µs) at ff, and ``settle_wait_n10`` and ``settle_wait_n8`` wait out 56
and 46 hits, with at most 54 and 44 cycles in the settle gear. On the corner plants, settling
runs of the loop bench's form settle by cycle 28 to 30 in place of 60 to 61 (note "Tracker: the
settle gear rang on signs older than its moves").

``signoff sim signoff/ascilo.toml logic`` on this tree (commit 50a38b9 with the calibration)
gave ``failures = 0`` and ``reset_unknowns = 0`` in 42 s on one core. The corner plants hold the
band run of the tuning bench at each corner from ``signoff run`` on commit 33f4333. Every cold
start now includes the calibration, with the calibration register at 32 unless a case says
otherwise, and the lock cycles count from reset.

.. list-table::
   :header-rows: 1

   * - Case
     - Result
     - Figure
   * - ``lock_tt_1v20_25c_n10``, ``lock_ss_1v14_125c_n10``, ``lock_ff_1v26_m40c_n10``
     - pass
     - locked after 1116 cycles (11.2 µs), in bands 9, 10 and 7 at fine 82, 88 and 96, trim
       31, 32 and 31
   * - ``lock_tt_1v20_25c_n8``, ``lock_ss_1v14_125c_n8``
     - pass
     - 1183 cycles (11.8 µs), band 3 at fine 113 and 93
   * - ``lock_ff_1v26_m40c_n8``
     - pass
     - 1588 cycles (15.9 µs), with the neighbour band tried, band 3 at fine 47
   * - ``wide_step``
     - pass
     - searched band 8 saturated at 127, locked in band 9 at fine 21
   * - ``near_band_end``
     - pass
     - 0.8 GHz, searched band 3 ended at 123, locked in band 4 at fine 45
   * - ``target_above_bands``, ``target_below_bands``
     - pass
     - failed after 665 cycles
   * - ``wrong_n``
     - pass
     - injection held the ring at 0.8 GHz on 99 % of the cycles, never locked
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
     - 0.33 and 0.37 ps peak to peak
   * - ``outside_random_signs``, ``outside_constant_sign``
     - pass
     - 27 misses (37 % and 0 % early), locked 451 cycles after injection on, the calibration
       included
   * - ``fraction_n10``, ``fraction_n8``
     - pass
     - ``fraction_failures = 0``, no runt in 760 and 480 changes, bow at most 2.40 and 2.00
       unit-cycles
   * - ``edge_missing``, ``edge_early``, ``edge_late``
     - pass
     - the effective code moved by 0.075 LSB, its dither; the early and late edges each missed
       once, the missing one not at all, since the sense flop holds its last decision

The calibration cases all pass. The residual is the correction left where the sense reads zero
at the calibrated trim, and the code error is the code moved to less the plant's zero-drift
code, with the drift it leaves (5.7 ps a code at N = 10 and 6.0 ps at N = 8 on the typical
plant). The cycles of the calibration run from the request to the end of the trim search.

.. list-table::
   :header-rows: 1

   * - Case
     - Trim
     - Residual (ps)
     - Code error (LSB, ps)
     - Calibration, lock (cycles)
   * - ``calibration_n10_minus14ps``
     - 50
     - 0.50
     - −0.0019, −0.011
     - 363, 1116
   * - ``calibration_n10_minus5ps``
     - 38
     - 0.50
     - −0.0082, −0.047
     - 378, 1116
   * - ``calibration_n10_plus0ps``
     - 31
     - 0.75
     - 0.0106, 0.060
     - 365, 1116
   * - ``calibration_n10_plus5ps``
     - 25
     - 0.25
     - 0.0043, 0.025
     - 383, 1116
   * - ``calibration_n10_plus14ps``
     - 13
     - 0.25
     - 0.0043, 0.025
     - 390, 1180
   * - ``calibration_n8_minus14ps``
     - 50
     - 0.50
     - 0.0159, 0.095
     - 411, 1183
   * - ``calibration_n8_minus5ps``
     - 38
     - 0.50
     - −0.0075, −0.045
     - 382, 1119
   * - ``calibration_n8_plus0ps``
     - 32
     - 0.00
     - −0.0075, −0.045
     - 394, 1183
   * - ``calibration_n8_plus5ps``
     - 25
     - 0.25
     - −0.0075, −0.045
     - 381, 1119
   * - ``calibration_n8_plus14ps``
     - 13
     - 0.25
     - 0.0003, 0.002
     - 416, 1183
   * - ``sense_offset_8ps``
     - 21
     - 0.25
     - −0.0207, −0.118
     - 374, 1116
   * - ``calibration_count_1``
     - 25
     - 0.25
     - 0.0043, 0.025
     - 197, 988
   * - ``calibration_skipped_early``, ``calibration_skipped_late``
     - 25
     - 0.25
     - 0.0043, 0.025
     - 383, 1116
   * - ``calibration_reset`` (reset at cycle 734)
     - 38
     - 0.50
     - −0.0082, −0.047
     - 378, 1116 from the reset
   * - ``calibration_n_change`` (write at cycle 857)
     - 25
     - 0.25
     - −0.0075, −0.045
     - 362, 1114 from the write
   * - ``calibration_repeat`` (offset 5 ps, then 8 ps)
     - 21
     - 0.25 (2.75 before the repeat)
     - −0.0019, −0.011
     - 328, repeated 65,604 cycles after the first ended, locked throughout

The residual is at most 0.75 ps and the code error at most 0.021 LSB (0.12 ps), against the
bounds of 1.7 ps and 3/2 of a fraction step. The mean correction over 256 cycles after lock
follows the residual within 0.04 ps. The trim search ends on the highest code that does not
read early, so the residual lies between 0 and one trim step on the side of a late sign, not
within half a step. The skipped-cycle cases give the same codes, trim and residual as
``calibration_n10_plus5ps``, so the sign of a skipped cycle reaches neither the tracker nor the
lock detector. With the budget's ring noise the calibration is coarser (see
``doc/notes/calibration_noise.md``); no case of the bench has noise in the calibration's
figures.

With a miss that reloads the searched code and detunes it after capture as well, as the
tracker did before, ``edge_early`` moves the effective code by 4.55 LSB and fails (a copy of the
tracker with that rule, run once). The logic bench of commit a2ee0d2, with the integer
modulator, run from an export of that commit, gave 3.27 and 3.69 ps of settled phase swing.

The deliberate test bug ``tests/faults/lost_on_16_signs.patch`` ends a lock after 16 equal
signs. Applied to a copy of this tree with ``patch -p1`` and run with ``python3 bench/logic.py``,
it fails ``ring_noise`` (6466 of 10,000 cycles unlocked) and ``calibration_repeat`` (a loss of
lock restarts the search, so the second calibration came 648 cycles after the first), and the
bench reports ``failures = 2``.

The tracker's own bench (``tests/cases/tracker_tb.sv``, in ``tests/test_tracker.py``) runs its
54 cases at N = 10 and 8. The worst tracking swing is 2.09 and 2.55 ps at β = 0.25 (7.40 ps
with the integer modulator), and the integer code does not change once settled.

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
   * - ``write``, ``address``, ``write_data``
     - input delay 0.1 to 4 ns on ``clk``
   * - ``rst_n``
     - input delay 0.1 to 2 ns on ``clk``, so that the falling-edge flops recover
   * - ``early``, ``hit``
     - input delay 0.3 to 4 ns on ``clk``, taken at the falling edge
   * - ``range``, ``coarse``, ``trim``, ``dly``, ``inj_en``, ``n10``
     - output delay 0 to 2 ns on ``clk``, 10 fF load
   * - ``fine``
     - output delay 0 on ``div``, 10 fF load, and at most 1.5 ns from ``div`` with the clock
       tree, one and a half ring cycles at 1.0 GHz after the boundary into state 0
   * - ``read_data``, ``state``, ``locked``, ``lost``, ``failed``
     - output delay 0 to 4 ns on ``clk``, 10 fF load
   * - ``fx``
     - output delay 0 on ``clk``, 10 fF load, which only makes ``fx`` an endpoint of the two
       bounds below
   * - ``js`` to ``fx``
     - at most 2.5 ns; the delay moves every window alike
   * - ``div`` to ``fx``
     - at most 2.5 ns: the two ring cycles at 1.0 GHz in which no window begins or ends, after
       which the held flops hand over through ``js[1]`` and at least four cells
   * - ``js`` to its first flops
     - at most 0.5 ns, one ring cycle at the ring's top, no hold check
   * - Gray word and request, ``clk`` to the rising edge of ``div``
     - at most 1 ns, which bounds the word's skew, no hold check; one bit changes a step
   * - move's code, ``clk`` to the falling edge of ``div``
     - at most 2 ns, half the divided period, no hold check; it is set with the request and
       loaded at the falling edge after the rising edge that sees it
   * - move's pair, ``clk`` to the falling edge of ``div``
     - at most 6 ns, no hold check; it is set a reference period before the request
   * - ``n10`` to the ``div`` domain
     - false path, since ``n10`` changes only with a restart, which moves the code by request
   * - choice of the next pair and lengths, rising to falling edge of ``div``
     - at most 4.5 ns, since the code holds still while the ring is searched, half the divided
       period in lock
   * - guard count and acknowledge, ``div`` to ``clk``
     - at most 4 ns (one ``div`` period), no hold check
   * - ``rst_n`` to the ``div`` domain
     - false path, released through two flops

The budget of ``early`` and ``hit`` assumes that the sense flop decides on the first falls
after ``arm`` rises, within one ring period of the delayed reference edge, well before the
falling edge that takes the decision. The tracker, lock detector and sequencer reach the two
falling-edge flops through half a period.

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

``signoff sim signoff/ascilo.toml flow`` on the logic with the range search (sim ac7c7f3)
printed 0 routing violations, 0.0778 ns of setup slack at the slow Liberty, on the bound from
``div`` through ``length_second[0]`` to ``fx[1]``, 0.0986 ns of hold slack at the fast Liberty,
from ``js_meta[0]`` to ``js_sync[0]``, and 4.6640 mW. The logic before it (commit 850f304)
gave 0 violations, 0.0616 ns of setup slack from ``js[4]`` to its first flop, 0.0996 ns of hold
slack in the guard counter and 4.5701 mW, read from a flow run of that commit as
``doc/notes/flow_sdc_missing_bus.md`` describes. The range search added 7 flops (486 to 493)
and 0.09 mW, and none of the worst paths runs through the sequencer. The figures below are
those of the logic before it.

``signoff sim signoff/ascilo.toml flow --corner tt_1v20_25c`` on the logic with the crossing
(sim 741b323) printed 0 routing violations, 0.0042 ns of setup slack at the slow Liberty, on the
bound from ``div`` through ``length_first[0]`` to ``fx[0]``, 0.0913 ns of hold slack at the
fast Liberty and 4.6695 mW, against 3.65 mW before it; the crossing took the flops from 363 to 486, most of
them on ``div``. Its detailed routing took 393 s of the run. The router inserted one antenna
diode, which the flow's own netlist leaves out while its parasitics keep the diode's pin, so
the bench now times a netlist written again from the routed database with every master that
has a signal pin (``doc/notes/flow_antenna_netlist.md``). The figures below are those of the
logic before the crossing.

``signoff sim signoff/ascilo.toml flow`` on the logic with the calibration printed these figures
in 5 min 31 s on 2 cores. The run before the calibration, on the logic with the fraction,
printed 0 routing violations, 0.1090 ns and 0.1074 ns of setup and hold slack and 3.2975 mW.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Detailed routing violations
     - 0
     - 0
   * - Worst setup slack, slow and fast
     - 0.1688 ns, from ``js[2]`` to its first flop at the slow Liberty
     - at least 0
   * - Worst hold slack, slow and fast
     - 0.1071 ns, in the guard counter at the fast Liberty
     - at least 0
   * - Power of the logic, typical
     - 3.6511 mW
     - at most 1 (stretch)

The half-period paths from the falling-edge flops into the tracker keep 0.83 ns of setup slack
at the slow Liberty, the worst from ``early`` into the sum that counts the trim search's early
signs. In the run before the calibration the steering of the windows reached the held flops'
multiplexer 1.77 ns after ``div`` fell, and the handover through ``js[1]`` reached its select
about 0.8 ns after the state's change, so at 1.0 GHz the steering settled about 1 ns before the
handover.

An earlier build of the calibration, which waited 16 hits before its sums and counted the trim
search's signs in a register of their own, ended the detailed router's six iterations with one
Metal3 spacing violation between ``VDD`` and ``div``, at 0.1557 ns and 0.1315 ns of slack and
3.7463 mW. Counting the signs in the calibration's sum removed six flops, and the routes of the
design since have none (see ``doc/notes/flow_calibration_route.md``).

The power of the logic is not met. The 363 flops draw 1.97 mW, most of it internal power of
their clock pins whatever their data, and the clock tree 0.88 mW, so the limit needs fewer flops
or clock gating in the RTL. The calibration added 46 flops and 0.35 mW to the run before it.
With the analog blocks' 1.98 mW at 1.0 GHz, the IP draws about 5.6 mW against the
specification's 10 mW.
