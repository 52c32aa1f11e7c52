Crossings of the corner ranges
==============================

Each block's shortest bench ran once at four crossings of the ranges that the sign-off corners
do not cover: slow devices at the cold end and fast devices at the hot end, both at 1.14 V with
the passives on the same side, and slow devices against fast passives and fast devices against
slow passives. ``make crossings`` runs them (``bench/crossings.py`` with
``bench/crossings.toml``), one ``signoff sim`` a bench and crossing.

The tuning and bias benches ran again with the coarse DAC's range select, on the circuits of
commit cd77246 (sim cd77246, ``python3 bench/crossings.py --bench tuning --bench bias``). The
other benches' figures are from the older runs on the circuits of commit a88bba5, with the
coarse DAC's constant-gm reference as one copy and no range select, and the delay bench's from
commit 33fd038, whose deck gives the injection pulse its bias and loads. Those benches hold the
DAC at range 2 or do not hold it at all.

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

Tuning over the ranges
----------------------

The tuning bench reads all 32 bands of every range at fine 0 and 127. A range's lowest
frequency is its band 0 at fine 0, its highest its band 31 at fine 127, and its least overlap
is taken between adjacent bands of that range. The drawn core runs at 0.78 to 0.82 of the
schematic, so the schematic must reach 0.71 GHz or lower and 1.35 GHz or higher in some range
for the drawn core to hold 800 MHz and 1.05 GHz. Sim cd77246.

.. list-table:: Bands of each range at the crossings
   :header-rows: 1

   * - Crossing
     - Range
     - Lowest (GHz)
     - Highest (GHz)
     - Least overlap (%)
   * - ss_1v14_m40c
     - 0
     - 0.287
     - 0.791
     - 18.3
   * -
     - 1
     - 0.362
     - 0.980
     - 15.8
   * -
     - 2
     - 0.425
     - 1.121
     - 12.8
   * -
     - 3
     - 0.637
     - 1.366
     - 8.7
   * - ff_1v14_125c
     - 0
     - 0.597
     - 1.624
     - 31.8
   * -
     - 1
     - 0.790
     - 1.799
     - 34.0
   * -
     - 2
     - 0.931
     - 1.902
     - 35.7
   * -
     - 3
     - 1.335
     - 2.057
     - 53.2
   * - ss_bcs_1v14_125c
     - 0
     - 0.553
     - 1.214
     - 20.4
   * -
     - 1
     - 0.694
     - 1.310
     - 21.9
   * -
     - 2
     - 0.799
     - 1.365
     - 25.4
   * -
     - 3
     - 1.050
     - 1.414
     - 49.5
   * - ff_wcs_1v26_m40c
     - 0
     - 0.311
     - 0.998
     - 55.6
   * -
     - 1
     - 0.408
     - 1.272
     - 48.0
   * -
     - 2
     - 0.483
     - 1.478
     - 39.7
   * -
     - 3
     - 0.777
     - 2.059
     - 34.4

.. list-table:: Figures at the crossings, sim cd77246
   :header-rows: 1

   * - Figure
     - ss_1v14_m40c
     - ff_1v14_125c
     - ss_bcs_1v14_125c
     - ff_wcs_1v26_m40c
     - Row or need
   * - Lowest frequency, any range (GHz)
     - 0.287
     - 0.597
     - 0.553
     - 0.311
     - at most 0.71
   * - Highest frequency, any range (GHz)
     - 1.366
     - 2.057
     - 1.414
     - 2.059
     - at least 1.35
   * - Least band overlap inside a range (%)
     - 8.7
     - 31.8
     - 20.4
     - 34.4
     - at least 5
   * - Largest fine step (%)
     - 0.056
     - 0.077
     - 0.053
     - 0.093
     - at most 0.1
   * - Ring settling after a coarse step (ns)
     - 17.2
     - 18.9
     - 21.3
     - 14.9
     - at most 100
   * - Reference start from a supply ramp (us)
     - 0.056
     - 0.021
     - 0.046
     - 0.014
     - at most 1

The least overlap lies at code 0 of the range named in each case, where the coarse step is
largest against the fine range, and the largest fine step at band 0 of range 2 between fine
codes 126 and 127, where the tuning bench reads its fine steps.

Other benches
-------------

.. list-table:: Figures at the crossings, circuits of a88bba5 (delay line 33fd038)
   :header-rows: 1

   * - Figure
     - ss_1v14_m40c
     - ff_1v14_125c
     - ss_bcs_1v14_125c
     - ff_wcs_1v26_m40c
     - Row or need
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

Coverage
--------

Every crossing reaches 0.71 GHz or lower and 1.35 GHz or higher in some range. The closest
are the highest frequency at ss_1v14_m40c, 1.366 GHz in range 3, and the lowest at
ff_1v14_125c, 0.597 GHz in range 0. With range 3 at 1.2 of range 2's current the first
reached only 1.242 GHz, so range 3 was widened to 1.5, as the note Coarse DAC range select
describes. Every other bench ran and printed its figures at every crossing.
