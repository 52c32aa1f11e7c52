# Injection window set per N

The change below is on the branch `window` (b062906) and not in this tree's circuits. The model bench found one stable point at every corner and both N on it, but the loop bench did not run through on it, as the last section records.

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

At N = 8 the window's second half runs on two thirds of its cap. The cap of the second half is
split into xc2 (about 9.4 fF) and xc4 (about 4.8 fF), and xc4 joins through a transmission gate
driven by `n10` and a local inverter only at N = 10. A shorter pull-down after the edge no
longer retards the ring's rise, and the map stays below zero from the strong crossing's advance
lobe to its retard lobe. At N = 10 the two caps together stand for the former 14 fF. The
`injection_pulse` cell gains the `n10` port, which the IP wires from its own `n10` input.

## Candidates

Each row is a map of 24 points over one period at ff_1v26_m40c with N = 8, on the corner's
operating codes (coarse 3, fine 95), with the caps of both halves changed in place and no switch. The margin is
how far the map stays below zero between the two lobes, and the slope is fitted to the points within
60 ps of the strong crossing, two to four of them.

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
about 5.7 fF more at N = 8 (3u × 4u in the table), the model bench read β = 0.1724 and an
integrated jitter of 15.18 ps at ff_1v26_m40c, so only the second half is switched.

## Figures

Model bench, `signoff sim signoff/ascilo.toml model --corner NAME [--at ndiv=8]`, one run each,
sims on the commit that adds this note.
The row before the fix is the same bench on 3d0f30a at ff_1v26_m40c, and CI 3d0f30a's figures at
the other two corners.

| Corner, N | Stable points | β | Hold (ps) | Integrated jitter (ps) | Tracking bandwidth (MHz) | Lock time (µs) |
|---|---|---|---|---|---|---|
| ff_1v26_m40c, 8, before | 2 | 0.0624 | 32.12 | 34.93 | 1.026 | not given |
| ff_1v26_m40c, 8 | 1 | 0.2641 | 27.33 | 10.25 | 4.92 | 12.9 |
| tt_1v20_25c, 8, before | | | | 6.14 | | 11.83 |
| tt_1v20_25c, 8 | 1 | 0.3669 | 32.14 | 6.61 | 7.41 | 12.9 |
| ss_1v14_125c, 8, before | | | | 5.69 | | 16.52 |
| ss_1v14_125c, 8 | 1 | 0.3518 | 31.95 | 5.61 | 7.01 | 12.9 |
| tt_1v20_25c, 10 | 1 | 0.369 | 35.34 | 5.20 | 7.46 | 12.23 |
| ss_1v14_125c, 10 | 1 | 0.284 | 42.82 | 5.14 | 5.37 | 12.87 |
| ff_1v26_m40c, 10 | 1 | 0.4179 | 34.8 | 5.08 | 8.83 | 12.23 |

Every N = 10 row of the model bench is met, with a period jitter in fallback of 0.74 to 1.13 ps.
The N = 10 figures before the fix were not rerun for this note. The pulse bench at tt_1v20_25c
(`signoff sim signoff/ascilo.toml pulse --corner tt_1v20_25c`, which holds `n10` high) passes
and reads a window of 406.4 ps against 378.3 ps on 3d0f30a, with the edge 162.4 ps after the
window opens against 162.7 ps and the reach 383.3 ps after it closes against 383.7 ps. The two
caps and the gate's junctions hold about 2 fF more than the former xc2, so the window at N = 10
is 28 ps longer.

## Still open

The integrated jitter at N = 8 misses its 6 ps row at ff_1v26_m40c (10.25 ps, 9.29 ps of it from
the DAC) and at tt_1v20_25c (6.61 ps). At ff_1v26_m40c the strong crossing read 8.18 ps even at
β = 0.326 (see the note on the model at N = 8), so the window alone does not meet the row there.
The shorter second half also trims the advance side of the hold, and the loop bench's
`injection_hold_n8` and `injection_beta_n8` rows have not been run on this change. A smaller xc4,
about 1.5u × 1.2u, would bring the window at N = 10 back to about 378 ps without touching N = 8,
and has not been run.

## Loop bench on the change

`signoff sim signoff/ascilo.toml loop --corner NAME` at the three corners, each running both N,
on the tree of b062906 merged with the tracker's wait for its moves (14dfaf6), six at once on
8 cores. The tt_1v20_25c run at N = 8 stopped in its map read: only two of the map's points
fell within 50 ps of the stable point at 253.4 ps, where the fit needs three. The runs were
stopped after the runs in lock at N = 8, so the N = 10 figures past the sense reads were not read.

| Corner, N | Falling crossings | β | Hold (ps) | Trim | Correction left at fine 10 and 117 (ps) | Deterministic jitter (ps) | Spur (dBc) |
|---|---|---|---|---|---|---|---|
| tt_1v20_25c, 10 | 1 | 0.4019 | 38.35 | 20 | −1.10, 2.22 | not read | not read |
| ss_1v14_125c, 10 | 1 | 0.2952 | 43.55 | 28 | 0.42, 1.57 | not read | not read |
| ff_1v26_m40c, 10 | 1 | 0.4133 | 38.72 | 14 | 0.05, 1.98 | not read | not read |
| tt_1v20_25c, 8 | the map read failed | | | | | | |
| ss_1v14_125c, 8 | 1 | 0.3602 | 38.71 | 24 | −0.32, 1.87 | 2.95 | −64.35 |
| ff_1v26_m40c, 8 | 1 | 0.2613 | 24.67 | 13 | −13.79, −0.25 | 6.01 | −50.27 |

Against CI 3d0f30a the hold at N = 10 rose at every corner (38.09, 36.94 and 31.39 ps before), the
hold at ff_1v26_m40c N = 8 fell from 30.59 to 24.67 ps, and the correction left at the ends of
the fine range grew at five of the six points read, to −13.79 ps at fine 10 at ff_1v26_m40c N = 8.
The change needs the loop bench's map read to hold at tt_1v20_25c N = 8 and the sense's reads at
the fine ends explained before it can go in.

