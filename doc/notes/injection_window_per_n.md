# Injection window set per N

The window's second half runs on two capacitors at N = 10 and on one at N = 8. xc2 (3u × 2u,
about 9.4 fF) is always on `rc2`, and xc4 (1.5u × 1.2u, about 2.9 fF) joins it through a
transmission gate that `n10` and a local inverter drive. The `injection_pulse` cell takes `n10`
from the IP's own `n10` input, and every bench deck that places the cell ties it to its N.

| Setting | Second half's capacitors | Window at tt_1v20_25c (ps) | Edge after the window opens (ps) | Reach after the close (ps) |
|---|---|---|---|---|
| before, one 3u × 3u capacitor | xc2 | 378.26 | 162.68 | 383.68 |
| N = 10, `n10` high | xc2 and xc4 | 379.62 | 162.84 | 383.54 |
| N = 8, `n10` low | xc2 | 357.0 | 163.2 | 383.91 |

The first two rows are `signoff sim signoff/ascilo.toml pulse --corner tt_1v20_25c` on 850f304 and
on acba179. The pulse bench holds `n10` high, so the N = 8 row is the same bench on a scratch copy
of acba179 whose deck ties it low.

## What failed

At ff_1v26_m40c with N = 8 the injection map had two falling crossings, a strong one near the
window's close and a weak one about half a period away. The model bench took the weak one and read
β = 0.0624, an integrated jitter of 34.93 ps and no lock time (sim on 3d0f30a).

## Cause

The reference branch pulls ph0 up before the edge and down after it, so it acts on both of ph0's
flanks. Its action on the fall gives the map's strong crossing. Its action on the rise, half a
period away, gives a small retard where the pull-down after the edge meets the rise and a small
advance where the pull-up before the edge meets it, which is a falling crossing of its own. At
1.0 GHz the rise lies 500 ps from the fall and this feature sinks into the advance lobe of the
strong crossing. At 800 MHz it lies 625 ps away and stands clear of it. A map of 24 points over
one period at ff_1v26_m40c with N = 8 showed the retard peaking at +3.2 ps, between an advance
lobe of −40.7 ps and a retard lobe of +44.6 ps.

## Fix

A shorter pull-down after the edge at N = 8 no longer retards the ring's rise, so the map stays
below zero from the strong crossing's advance lobe round to its retard lobe. N = 10 keeps the
former window to within 1.4 ps.

The first cut of this change (branch `window`, b062906) had an xc4 of about 4.8 fF, and with its
gate's junctions it lengthened the window at N = 10 by 28 ps. A gate of 1u and 1.5u devices with
the 1.5u × 1.2u xc4 still gave 397.68 ps. The gate's channel charge counts while it is on, so
its devices are 0.5u, which gives 379.62 ps.

### Length of the second half at N = 8

The second half at N = 8 trades the weak crossing's margin against β at ff_1v26_m40c, and no
length meets both by much. The model bench columns are at its operating codes (coarse 3, fine
95), where the shift at −522 ps is the map's coarse point nearest the weak feature, offset from
the free output's rise. The injection bench columns are at its own operating codes (coarse 3,
fine 107) with a map of 24 coarse points, where the margin is how far the map stays below zero
between the two lobes. Every row but the design's is a scratch copy of acba179 with xc2 changed
and xc4 at 1.2u × 1.2u, which is off at N = 8.

| xc2 | Model: falling crossings | Model: β | Model: shift at −522 ps (ps) | Injection: falling crossings | Injection: margin (ps) | Injection: β |
|---|---|---|---|---|---|---|
| 3u × 2u, design | 1 | 0.2465 | −2.14 | 1 (loop bench, fine 105, 12 points) | 4.77 | 0.2242 |
| 3u × 2.1u | 1 | 0.2496 | −1.17 | not read | | |
| 3u × 2.2u | 1 | 0.2599 | −0.54 | not read | | |
| 3u × 2.3u | 2 | 0.0158, on the weak one | +0.19 | 1 | 2.77 | 0.2928 |
| 3u × 2.6u | not read | | | 1 | 0.71 | 0.2922 |

The margin also falls with the fine code. With 3u × 2.3u it was 2.77 ps at fine 107 and below
zero at fine 95. On the design, maps of 24 coarse points at ff_1v26_m40c with N = 8 and coarse 3
(injection bench on a scratch copy of acba179 that maps at fine 10 and 117 from the operating
state) read one falling crossing at both ends of the fine range, with a margin of 0.90 ps at
fine 10 (ring period 1341.4 ps) and 5.11 ps at fine 117 (1238.8 ps). The design takes the length
with the most margin and gives up β at ff_1v26_m40c (0.2242 in the loop bench against the row's
0.25).

The earlier candidates, each a map of 24 points over one period at ff_1v26_m40c with N = 8 on the
corner's operating codes (coarse 3, fine 95), with the caps of both halves changed in place and no
switch, were taken for the first cut and showed the same trade. The margin is how far the map stays below zero
between the two lobes, and the slope is fitted to the points within 60 ps of the strong crossing.

| First half cap | Second half cap | Falling crossings | Margin (ps) | Largest retard (ps) | Largest advance (ps) | Slope |
|---|---|---|---|---|---|---|
| 3u × 3u | 3u × 3u | 2 | none | 44.6 | 40.7 | 0.31 |
| 3u × 4u | 3u × 4u | 2 | none | 52.8 | 49.0 | 0.36 |
| 3u × 2u | 3u × 2u | 1 | 0.6 | 34.1 | 27.3 | 0.25 |
| 3u × 2u | 3u × 3u | 2 | none | 35.9 | 35.5 | 0.31 |
| 3u × 3u | 3u × 2u | 1 | 3.3 | 43.9 | 37.3 | 0.22 |
| 3u × 3u | 3u × 1.5u | 1 | 7.4 | 42.9 | 35.5 | 0.20 |
| 3u × 4u | 3u × 2u | 1 | 5.5 | 50.4 | 41.3 | 0.21 |
| 3u × 4.5u | 3u × 3u | 2 | none | 54.1 | 48.9 | 0.23 |
| 3u × 5u | 3u × 2u | 1 | 7.0 | 54.4 | 48.2 | 0.17 |
| 3u × 6u | 3u × 3u | 1 | 1.7 | 63.2 | 56.9 | 0.19 |
| 3u × 6u | 3u × 2.5u | 1 | 5.3 | 62.3 | 54.7 | 0.18 |

A longer first half deepens the advance that the pull-up gives the rise and widens the margin, but
it flattens the map past the strong crossing and lowers β. With the first half also switched to
about 5.7 fF more at N = 8, the model bench read β = 0.1724 and an integrated jitter of 15.18 ps
at ff_1v26_m40c, so only the second half is switched.

## Map read in the loop and injection benches

The map now has 12 coarse points over one ring period in place of 7, which lie 104 ps apart at
800 MHz, closer than the width of the weak feature in the 24-point maps (about 200 ps). Both
benches print `stable_points`, the number of falling crossings of the map over one ring period,
with the pair of points across the period's end counted, and rows `stable_points` and
`stable_points_n8` hold it at exactly 1.

On b062906 the loop bench stopped at tt_1v20_25c with N = 8 because only two of the map's points on
the stable point's branch lay within 50 ps of it, where the fit needs three. The second dense
round was taken only when fewer than three points of any kind lay within 50 ps, which counted
points off the branch, and it was taken once. The map now takes up to two more rounds at
−20, 0 and +20 ps around the crossing last found, each while the fit's own count (points on the
branch within 50 ps) is under three, so the number of runs stays bounded and the fit's span and
count are as before. That run's files were not kept, so which of the two cases stopped it is not
known. On acba179 the same point read three fit points after the first dense round and went on.

## Figures

Model bench, `signoff sim signoff/ascilo.toml model --corner NAME --at ndiv=8`, sims on acba179.
The rows before the change are CI 23d9ec9.

| Corner | Stable points | β | Hold (ps) | Integrated jitter (ps) | From the DAC (ps) | Tracking bandwidth (MHz) | Lock time (µs) | Period jitter in fallback (ps) |
|---|---|---|---|---|---|---|---|---|
| ff_1v26_m40c, before | 2 | | | 33.05 | | | not given | |
| ff_1v26_m40c | 1 | 0.2465 | 26.03 | 10.966 | 9.948 | 4.535 | 12.9 | 1.639 |
| tt_1v20_25c, before | | | | 6.14 | | | 12.26 | |
| tt_1v20_25c | 1 | 0.3528 | 31.92 | 6.922 | 6.267 | 7.037 | 12.9 | 1.445 |
| ss_1v14_125c, before | | | | 5.70 | | | 12.26 | |
| ss_1v14_125c | 1 | 0.3529 | 34.69 | 5.586 | 4.912 | 7.04 | 12.26 | 1.177 |

At N = 10 the same bench (`signoff sim signoff/ascilo.toml model --corner NAME`, and with
`--at ndiv=10` at ss_1v14_125c, sims on dc2976c, whose circuits and benches are those of acba179)
meets every row.

| Corner | Stable points | β | Hold (ps) | Integrated jitter (ps) | Tracking bandwidth (MHz) | Lock time (µs) | Period jitter in fallback (ps) |
|---|---|---|---|---|---|---|---|
| ff_1v26_m40c | 1 | 0.3839 | 33.63 | 5.654 | 7.863 | 12.23 | 1.131 |
| tt_1v20_25c | 1 | 0.375 | 28.32 | 5.102 | 7.623 | 12.23 | 0.95 |
| ss_1v14_125c | 1 | 0.2762 | 35.13 | 5.29 | 5.19 | 12.87 | 0.74 |

Loop bench, `signoff sim signoff/ascilo.toml loop --corner NAME`, which runs both N, sims on
acba179. At tt_1v20_25c the run was stopped after N = 8 and N = 10 ran alone with `--at ndiv=10`.
The map's stable points, β and hold come from the bench's own injection map, and every run locked,
the acquisition from a phase error at tt_1v20_25c with N = 10 included.

| Corner, N | Stable points | β | Hold (ps) | Trim | Correction left at fine 10 and 117 (ps) | Deterministic jitter (ps) | Spur (dBc) | Power (mW) |
|---|---|---|---|---|---|---|---|---|
| tt_1v20_25c, 10 | 1 | 0.4050 | 38.82 | 19 | −0.43, 1.96 | 4.10 | −61.54 | 2.038 |
| ss_1v14_125c, 10 | 1 | 0.2790 | 37.08 | 28 | −0.34, −0.21 | 2.98 | −63.66 | 1.929 |
| ff_1v26_m40c, 10 | 1 | 0.4018 | 32.87 | 13 | −0.39, 1.13 | 3.08 | −60.60 | 2.281 |
| tt_1v20_25c, 8 | 1 | 0.3497 | 35.30 | 16 | 0.65, 2.03 | 2.52 | −58.46 | 1.755 |
| ss_1v14_125c, 8 | 1 | 0.3715 | 41.30 | 23 | −0.27, 1.48 | 3.81 | −52.69 | 1.644 |
| ff_1v26_m40c, 8 | 1 | 0.2242 | 26.09 | 13 | −28.60, −0.95 | 2.92 | −59.97 | 1.989 |

In CI 23d9ec9 the hold read 38.10, 36.94 and 29.09 ps at N = 10 and 41.92, 39.52 and 30.10 ps at
N = 8 (tt_1v20_25c, ss_1v14_125c, ff_1v26_m40c), and the correction left read −1.12 and 1.60,
−0.32 and −0.17, and 0.01 and 1.69 ps at N = 10 and −2.15 and 2.08, 0.23 and 1.44, and −2.06 and
0.44 ps at N = 8. At N = 10 the hold rose at every corner, by 3.78 ps at ff_1v26_m40c, and the
correction left moved by 0.69 ps at most.

## Still open

- The integrated jitter at N = 8 misses its 6 ps row at ff_1v26_m40c (10.966 ps) and at
  tt_1v20_25c (6.922 ps), and the DAC gives most of it (9.948 and 6.267 ps). At ff_1v26_m40c the
  strong crossing read 8.18 ps even at β = 0.326 (see the note on the model at N = 8), so the
  window alone cannot meet the row there. At tt_1v20_25c it rose from 6.14 ps, with β at 0.3528
  against 0.3669 on b062906, whose second half at N = 8 was longer.
- β at N = 8 and ff_1v26_m40c reads 0.2242 in the loop bench against the row's 0.25. A longer
  second half raises it and brings the weak crossing back (table above).
- The shorter second half trims the hold at N = 8: 35.30 ps at tt_1v20_25c against 41.92 ps in
  CI 23d9ec9, and 26.09 ps at ff_1v26_m40c against 30.10 ps. At ss_1v14_125c it rose to 41.30 ps
  from 39.52 ps.
- The correction left at fine 10 at ff_1v26_m40c with N = 8 reads −28.60 ps. There the sense
  flop's race moved 0.28 ps between the steady run and the run detuned by 4 ps a cycle, against
  2.53 ps at fine 117 and 2.68 ps at the operating codes, while `inj` moved 11 ps at fine 10 and
  12 ps at fine 117 (from 230 ps after the edge, 80 ps after the window's close, at both codes).
  So at fine 10 the correction reaches the ring without a difference between ph0 and the replica
  at the injected fall. Why it does so at fine 10 and not at fine 117 was not found. The same read
  gave −13.79 ps on b062906 and −2.06 ps in CI 23d9ec9, with a longer second half each time, and
  −6.83 ps with xc2 at 3u × 2.3u (injection bench, scratch copy above).
- At N = 10 the map at ff_1v26_m40c dips to +0.70 ps at 101 ps before the edge, inside the retard
  lobe, on acba179, and only to +1.54 ps with the window at N = 10 5 ps longer (xc2 3u × 2.3u and
  xc4 1.2u × 1.2u, 384.65 ps at tt_1v20_25c). The count at N = 10 holds by that much.
- The benches read the count at their operating codes only. At fine 10 with N = 8 at
  ff_1v26_m40c the margin is 0.90 ps (above), so a slower ring in the same band, or one of the
  crossings of the corner ranges, may bring the weak crossing back.
- At ff_1v26_m40c with N = 8 the sense still read early on every read cycle in lock (early share
  1.00, against 0.55 at tt_1v20_25c), now with one stable point, so that reading does not come
  from the weak crossing.

## Attempts on int_jitter_n8

Integrated jitter at N = 8 from the model bench, `signoff sim signoff/ascilo.toml model --corner
NAME --at ndiv=8`.

| Change | ff_1v26_m40c (ps) | tt_1v20_25c (ps) | ss_1v14_125c (ps) | Runs |
|---|---|---|---|---|
| none, the model on the weak crossing at ff_1v26_m40c | 33.05 | 6.14 | 5.70 | CI 23d9ec9 |
| second half at two thirds of its cap at N = 8 (branch `window`) | 10.25 | 6.61 | 5.61 | sims b062906 |
| second half on xc2 (3u × 2u) alone at N = 8, 0.5u gate, xc4 1.5u × 1.2u | 10.966 | 6.922 | 5.586 | sims acba179 |
