Crossings of the corner ranges
==============================

Each block's shortest bench ran once at four crossings of the ranges that the sign-off corners
do not cover: slow devices at the cold end and fast devices at the hot end, both at 1.14 V with
the passives on the same side, and slow devices against fast passives and fast devices against
slow passives. ``make crossings`` runs them (``bench/crossings.py`` with
``bench/crossings.toml``), one ``signoff sim`` a bench and crossing. The runs below were made on
the circuits of commit a88bba5, with the coarse DAC's constant-gm reference as one copy. The
delay bench ran again on commit 33fd038, whose deck gives the injection pulse its bias and
loads, since the first runs of its old deck failed on the pulse's port list.

.. list-table:: Crossings
   :header-rows: 1

   * - Crossing
     - Devices
     - Passives
     - Supply
     - Temperature
   * - ss_1v14_m40c
     - slow
     - slow
     - 1.14 V
     - -40 C
   * - ff_1v14_125c
     - fast
     - fast
     - 1.14 V
     - 125 C
   * - ss_bcs_1v14_125c
     - slow
     - fast
     - 1.14 V
     - 125 C
   * - ff_wcs_1v26_m40c
     - fast
     - slow
     - 1.26 V
     - -40 C

Results
-------

.. list-table:: Figures at the crossings
   :header-rows: 1

   * - Figure
     - ss_1v14_m40c
     - ff_1v14_125c
     - ss_bcs_1v14_125c
     - ff_wcs_1v26_m40c
     - Row or need
   * - Lowest frequency (GHz)
     - 0.421
     - **0.979**
     - **0.820**
     - 0.496
     - at most 0.75
   * - Highest frequency (GHz)
     - 1.131
     - 1.958
     - 1.393
     - 1.533
     - at least 1.0
   * - Least band overlap (%)
     - 9.9
     - 36.6
     - 26.6
     - 40.9
     - at least 5
   * - Largest fine step (%)
     - 0.056
     - 0.079
     - 0.053
     - 0.094
     - at most 0.1
   * - Ring settling after a coarse step (ns)
     - 17.3
     - 21.8
     - 24.1
     - 15.0
     - at most 100
   * - Reference start from a supply ramp (us)
     - 0.172
     - 0.222
     - 0.227
     - 0.125
     - at most 1
   * - Receiver delay (ps)
     - 86.3
     - 63.1
     - 87.4
     - 55.0
     -
   * - Divider at /10 and /8
     - both count
     - both count
     - both count
     - both count
     -
   * - Output buffer delay (ps), duty skew (ps)
     - 231, -3.8
     - 158, -0.8
     - 239, -1.9
     - 126, -2.1
     -
   * - Window width (ps), edge after window start (ps)
     - 517, 217
     - 312, 126
     - 428, 157
     - 341, 162
     -
   * - Sense flop offset (ps)
     - 1.82
     - 1.60
     - 2.07
     - 1.27
     -
   * - Delay line, delay at code 0 (ps), range (ps)
     - 372, 881
     - 243, 492
     - 325, 576
     - 249, 676
     -
   * - Delay line, largest and least step (ps), monotonic
     - 35.2, 23.2, yes
     - 18.7, 12.4, yes
     - 23.1, 14.5, yes
     - 25.6, 17.9, yes
     -

Failures
--------

The lowest band misses the range row at the two hot crossings with fast passives. At
ff_1v14_125c it lies at 0.979 GHz and at ss_bcs_1v14_125c at 0.820 GHz, so the ring can't
reach 800 MHz there, and at ff_1v14_125c it only just reaches 1.0 GHz. The constant-gm current
is highest at 125 C, and the fast passives' lower resistance raises it further. The DAC's
always-on current, which sets the lowest band, follows it: at ss_1v14_125c the lowest band lies
at 0.660 GHz with slow passives and at 0.820 GHz with fast ones. This is not mended yet and
stands in the open items. The always-on share has to shrink, or follow the resistor's corner
less, without losing the slow corner's highest band.

Every other bench ran and printed its figures at every crossing.
