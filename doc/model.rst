Phase-domain model
==================

The model describes the ring in lock one reference cycle at a time. Before the injection of
cycle k the output edge nearest the injection lies at phase φ\ :sub:`k` against the reference
edge, late positive. The injection moves it by the measured phase-transfer map g(φ), and the
ring then drifts by d over the cycle, where d = N T\ :sub:`ring` − T\ :sub:`ref` follows from
the ring's free-running period at its codes:

   φ\ :sub:`k+1` = φ\ :sub:`k` + g(φ\ :sub:`k`) + d − r\ :sub:`k+1`

where r is a move of the reference edge. The map has one stable point φ\* per ring period, and
β = −g′(φ\*) is the share of a phase error that one injection removes. Linearised about φ\*,
the reference-to-output transfer and its complement for the ring's own phase are

   H\ :sub:`ref`\ (z) = β / (1 − (1 − β) z\ :sup:`−1`),    H\ :sub:`ring`\ (z) = 1 − H\ :sub:`ref`\ (z)

with z = exp(j 2π f / f\ :sub:`ref`). The tracking bandwidth is the −3 dB frequency of
H\ :sub:`ref`, 4.6, 5.7, 8.3 and 9.8 MHz at β = 0.25, 0.3, 0.4 and 0.45. The equations are in
``model/phase.py`` and the block simulations that feed them in ``bench/lib/characterise.py``;
``bench/model.py`` runs both as the ``model`` and ``agreement`` benches.

Noise
-----

Random jitter is an estimate from device noise and simulated sensitivities. ngspice has no
periodic noise analysis and its devices are silent in a transient, so no figure here comes
from the jitter of a noiseless run.

The ring's impulse sensitivity function h\ :sub:`j`\ (θ), in seconds of delay per coulomb
injected into node j at phase θ of the cycle, comes from 30 charge kicks of 1 fC in one
transient, one a ring cycle, stepped by 1/30 of a period and taken in turn by ph0, ph1 and
ph2, so that each node gets ten phases. A free run from the same settled state is the
reference, and a kick's effect is the change in delay of all six crossings over the half
period before the next kick. With 48 kicks, the mean of each node's ISF agreed within 4 % at
tt_1v20_25c with the period change that a DC current of ±1 µA into that node gave in separate
runs, which checks the kicks' phases and the slow part of their effect. Going to 30 kicks,
24 noise points and 11 map points lowered the ring's white and flicker terms of the integrated
jitter by 3 % or less at every corner (1.732 and 1.091 ps before, 1.684 and 1.066 ps after, at
tt_1v20_25c).

The noise sources come from ``.noise`` (sparse solver) at 24 bias points of the cycle, with
the ring's three nodes held at their voltages from the free run and ``nbias`` held at its
settled value. Each device's contribution to the short-circuit current into each node,
S\ :sub:`jd`\ (θ, f), splits into a white floor, its value at 100 MHz, and the excess below it.
A white source adds to the timing error's variance at the rate
W = ½ Σ ⟨h\ :sub:`j`\ :sup:`2` S\ :sub:`jd`\ :sup:`w`\ ⟩. The excess (flicker, and the noise
of bias lines filtered by their capacitors) is slow against the cycle, so each device adds
(Σ\ :sub:`j` ⟨h\ :sub:`j` √S\ :sub:`jd`\ :sup:`e`\ ⟩)\ :sup:`2` / (2π f)\ :sup:`2`, coherent
over the nodes and the cycle, and independent devices add in power.

The coarse DAC and its constant-gm reference act through ``nbias``. Their voltage noise on
``nbias``, from ``.noise`` with the ring's gates as load, is turned into timing error by the
gain df/dV of the ring's frequency to ``nbias``, fitted to the band runs:
S\ :sub:`x` = (K\ :sub:`V` / f\ :sub:`0`)\ :sup:`2` S\ :sub:`V` / (2π f)\ :sup:`2`.
The reference receiver's input-referred noise at its threshold, over the bandwidth of a
100 ps edge, divided by that edge's slope, gives the jitter of each reference edge. Sampled
once a cycle, its white part folds into 0 to 50 MHz.

The tracker's first-order modulator dithers the fraction k once a reference cycle. A fraction
unit held on for one ring cycle moves the ring's drift over the reference period by
Δ = s T\ :sub:`ref` / N, where s is the fine bank's step as a share of the frequency, the mean
step of the operating band in the band runs. At s = 0.073 % that is 0.73 ps at N = 10 and
0.91 ps at N = 8. The modulator's output differs from its input by e\ :sub:`k` −
e\ :sub:`k−1`, with e uniform over one step, so the drift's errors sum to Δ e\ :sub:`k` in
the free-running ring's phase. That is a white sequence of variance Δ\ :sup:`2` / 12, once a
reference cycle, with the one-sided spectrum
S\ :sub:`m` = Δ\ :sup:`2` / (6 f\ :sub:`ref`) from 0 to f\ :sub:`ref` / 2. It enters through
the ring's frequency, so injection high-passes it as it does the ring's own noise. The tracker
is off in fallback, so the modulator does not enter the period jitter there.

With injection on, the ring's, the DAC's and the modulator's spectra are shaped by
|H\ :sub:`ring`\ |\ :sup:`2` and the reference's by |H\ :sub:`ref`\ |\ :sup:`2`, and the sum
is integrated from 10 kHz to 40 MHz (``ij_rms_ps``). The modulator's spectrum ends at
f\ :sub:`ref` / 2, between two points of the four-a-decade noise grid, so its share
(``ij_modulator_ps``, with its step in ``fraction_step_ps``) is integrated on a dense grid of
its own and added in power. In fallback, injection is off and the frequency-locked loop corrects
far more slowly than a period, so the period jitter is that of the free-running ring,
√(W T\ :sub:`0` + ∫ 4 sin\ :sup:`2`\ (π f T\ :sub:`0`) S\ :sub:`slow`\ (f) df) from 10 kHz up
(``pj_fallback_ps``).

Lock time
---------

The lock time comes from the logic itself. ``model/rtl_lock.py`` runs ``ascilo_control`` in
Icarus around the cycle plant of ``model/cycle.py``, whose parameters the model bench fills in
from its own runs at the same corner. Lock is declared only after the sense calibration with
injection on, so the time includes the calibration's two regimes, the move to the zero-drift
code and the trim search. ``lock_time_us(plant, ndiv, folder, count=32)`` takes the
calibration register's sign count of one trim step, 32 after reset, as silicon's noise needs.
The plant's ``sense_offset_ps`` is the sense chain's offset at trim code 32, and cycles whose
window is held off read the sign of a draw of the plant's noise unless ``skip_sign`` says
otherwise. The band table is that of range 2, and the plant scales it by each range's share of
range 2's current, the nominal 0.7, 0.85, 1.0 and 1.2 unless the plant gives its own
``range_scale``, so the time includes the count that picks the range and the search in the
range picked. On the typical corner plant of the logic bench the cold start locks in 12.43 µs at
N = 10 (range 1) and 12.46 µs at N = 8 (range 0) with the range search and the calibration
(sim ac7c7f3, ``python3 bench/logic.py``, see the logic's documentation).

.. list-table::
   :header-rows: 1

   * - Plant field
     - Source
   * - ``band_low_hz``, ``band_high_hz``
     - ring core at coarse codes 0, 8, 16, 24 and 31, fine codes 0 and 127, 14 ns runs at
       50 steps a cycle; a cubic in the coarse code through the five
   * - ``beta``, ``hold_ps``
     - the injection map; hold is the smaller of the largest advance and the largest retard
   * - ``reach_ps``
     - the sense flop's ``hit`` in the map runs; the smaller distance from the stable point,
       on either side, over which every point hits
   * - ``sense_offset_ps``, ``trim_step_ps``
     - falls of ``inj`` and ``own`` in free runs of the ring core at trim codes 32 and 63; the
       sense flop's own offset is not included
   * - ``noise_ps_rms``
     - growth of the free-running timing error over one reference cycle, ring and DAC, from
       10 kHz up
   * - ``range_scale``
     - not measured yet; the nominal scales of the range select

When the hit window does not hold the map's stable point on both sides, the logic cannot lock
in the plant, and the bench prints no lock time and says why.

Block simulations
-----------------

Every parameter is measured by the bench at the corner it runs, since benches share no
results. Runs use trap integration, 50 steps a ring cycle for frequency and 100 for phase.
Runs that need settled biases start from the full state of a 30 ns run at the same codes,
because a ring released from an operating point keeps its period moving by about 1 % for over
10 ns while the bias lines settle.

.. list-table::
   :header-rows: 1

   * - Simulation
     - Circuit
     - Gives
   * - bands
     - ring core, its loads drawn as their input stages, output buffer and spine
     - band table, K\ :sub:`V`, operating codes for 1.0 GHz
   * - ISF
     - ring core from a settled state, 30 kicks
     - h\ :sub:`j`\ (θ) for ph0, ph1 and ph2
   * - ring noise
     - ring core, nodes held at 24 points of the cycle
     - S\ :sub:`jd`\ (θ, f) for every device
   * - DAC and receiver noise
     - ring core with ``nbias`` free; receiver with its delay-line load
     - S\ :sub:`V` on ``nbias``, receiver input noise and threshold
   * - injection map
     - ring core fed by the receiver, delay line (code 8), pulse logic and sense flop
     - g(φ) at 13 points, 8 over a ring period and 5 near the stable point, stable point, β, hold, ``hit`` and ``early``

Each map point is one reference edge at a chosen phase, eight over a ring period and three
within 50 ps of the stable point, compared with a run without the edge. Its shift is read on
the third output edge after the injection. The chain is settled with the reference running
and injection held off, so that the measured edge meets the delay line and pulse logic as in
steady operation: the first edge after a long pause comes about 180 ps later.

Agreement with the transistors
------------------------------

The ``agreement`` bench runs the whole IP (``spice/ascilo.sp``) in lock with tracking frozen:
codes from kit tie cells, ``inj_en`` high, trim 32, delay code 8. The fine code is chosen next
to the one nearest 1.0 GHz with bit 1 clear, and the IP starts from the settled state of a
30 ns run. The first reference edge is placed so that the ring meets it at the model's settled
phase for its measured drift. At cycle 4 the reference source's edges move 50 ps later; at
cycle 13 fine bit 1 is raised through a kit buffer, 2.5 ring cycles after the injection, which
is a step of 2 LSB. The run lasts 22 reference cycles at 100 steps a ring cycle.

The observable of a cycle is the mean, over output edges 3 to 9 after the edge nearest the
injection, of the edge's time less the reference edge's and its place on the reference's grid.
The model computes the same mean from its own phases, with each ring period drifting at the
free-running rate of the code in force, both periods taken from free runs of the IP at the
closed run's step. Each trajectory is taken against its mean over the three cycles before the
step, and the error is the largest difference over the 9 cycles after it, as a share of the
step: 50 ps for the phase step, and for the word step the transistors' settled move over the
last three cycles.

Results
-------

At N = 10:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v20_25c
     - ss_1v14_125c
     - ff_1v26_m40c
     - Limit
   * - integrated jitter, 10 kHz to 40 MHz, injection on (ps rms)
     - 4.78
     - 5.13
     - 5.47
     - at most 6
   * - of which the coarse DAC and its reference (ps rms)
     - 4.34
     - 4.38
     - 4.99
     -
   * - of which the tracker's modulator (ps rms)
     - 0.097
     - 0.088
     - 0.119
     -
   * - modulator's step, one fraction unit-cycle (ps)
     - 0.575
     - 0.454
     - 0.704
     -
   * - period jitter in fallback (ps rms)
     - 0.95
     - 0.76
     - 1.13
     - at most 4
   * - tracking bandwidth (MHz)
     - 8.18
     - 5.56
     - 8.18
     - at most 10
   * - lock time (µs)
     - 9.61
     - 9.61
     - 8.97
     - at most 20
   * - phase-step agreement (%)
     - 4.34
     - 4.25
     - 2.42
     - at most 20
   * - word-step agreement (%)
     - 3.75
     - 5.87
     - 5.46
     - at most 20

At N = 8:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v20_25c
     - ss_1v14_125c
     - ff_1v26_m40c
     - Limit
   * - integrated jitter, 10 kHz to 40 MHz, injection on (ps rms)
     - 5.63
     - 5.40
     - 27.16
     - at most 6
   * - of which the coarse DAC and its reference (ps rms)
     - 5.09
     - 4.75
     - 25.27
     -
   * - of which the tracker's modulator (ps rms)
     - 0.123
     - 0.110
     - 0.221
     -
   * - modulator's step, one fraction unit-cycle (ps)
     - 0.754
     - 0.624
     - 0.918
     -
   * - period jitter in fallback (ps rms)
     - 1.44
     - 1.17
     - 1.61
     - at most 4
   * - tracking bandwidth (MHz)
     - 8.83
     - 7.30
     - 1.40
     - at most 10
   * - lock time (µs)
     - 9.64
     - 14.33
     - not given
     - at most 20

The figures come from ``signoff sim signoff/ascilo.toml model`` and ``agreement`` at each
corner, on the circuits and logic of commit b4191f1 with the fraction units held low. The model
bench runs N = 8 in the same call. The DAC's unit sources and its mirror give most of the
integrated jitter (see ``doc/notes/dac_reference_copies.md``), and the modulator adds at most
0.05 % of its power. Dithering the whole fine code, as the tracker did before the fraction
units, would have made the modulator's share N times larger, 0.9 to 1.8 ps. The modulator's step
is the mean step of the operating band over N, so it follows the bank's step at each corner and
band, 0.45 to 0.92 ps here against the 0.73 and 0.91 ps of the bank's nominal 0.073 %.

At ff_1v26_m40c and N = 8 the map's first falling crossing is a weak one (β 0.084) outside
the sense flop's hit window, and the bench takes its parameters from it and gives no lock time
(see ``doc/notes/model_n8.md``). ``doc/plots/phase_noise.png`` shows the phase noise by source at
tt_1v20_25c, from the model bench's run named in its title. The model bench takes 3 to 5 minutes
of one core for each N at a corner and the agreement bench 7 to 9 (see
``doc/notes/model_bench_run_time.md``).

What the model leaves out
-------------------------

The noise of the delay line, the pulse logic and the sense flop, supply noise, and mismatch
are not modelled. The modulator is taken as a plain first-order one on a busy input. A slowly
moving input gives it idle tones, which carry about the same power at a few frequencies and
which the loop bench reads as deterministic jitter. The tracker's residue also leaks by 11/16 a
cycle, which lowers the modulator's share by 3 to 9 % for β from 0.25 to 0.45. The sampled
transfers are evaluated at each frequency without the aliases of the ring's noise above
50 MHz. The band table comes from 14 ns runs whose biases are still settling, so its
frequencies may read up to 0.3 % off; the agreement bench measures the frequencies it uses on
the IP itself.
