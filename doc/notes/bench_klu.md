# KLU in the benches

Every deck that the bench library builds (`spice.deck`, which the characterisation decks of the
model and agreement benches, the IP's decks of the loop, injection and supply-step benches, and
the tuning, DNL, bias and core benches use) carries `.option klu`. A deck that holds a noise
analysis carries `.option sparse` instead, because ngspice stops with "Noise simulation is not
(yet) supported with 'option KLU'". The deck builder makes that choice from the deck's own text,
so no bench names a solver. The two block benches whose decks hold the coarse DAC (`delay` and
`pulse`) carry `.option klu` in their own text.

KLU is there for the drawn ring core. Its extracted netlist, with merged fingers, took 83 s in
the core bench's fast run under the sparse solver and 8.6 s under KLU (the architecture's
section on sign-off and CI). On the schematic blocks the two solvers take the same time, since
device evaluation dominates (table below).

| Deck | Solver |
|---|---|
| every transient, operating point and dc deck | KLU |
| ring noise at the cycle's bias points, DAC noise on nbias, reference receiver noise (model bench) | sparse |

## Saved states under KLU

A run from a saved state gives every node of the state as `.ic`. ngspice holds such a node
through its diagonal entry in the matrix, and KLU, whose matrix is fixed once it is set up,
cannot add an entry that no device made. It then stops with "KLU mode cannot create a new
element. Please specify an existing element for .ic".

The coarse DAC's node `rt` has no diagonal entry. It joins only the ends of two kit resistors
(`xrs`, rppd, and `xrt`, rsil). Both are the kit's compiled r3_cmc model, whose descriptor lists
eight nodes (n1, nc, n2, dt, two internal nodes and the branch currents of the two end
resistances) and no Jacobian entry (n1, n1) or (n2, n2), since each end resistance is carried
as a branch current. A three-node test deck under KLU showed the same: `.ic` on a node between
two rppd or rsil ends stopped the run, and on a node between a plain resistor and a kit resistor
it ran.

The deck builder therefore drops from every `.ic` and `.nodeset` line each node whose every
connection is an end (port 1 or 2) of a kit resistor (rppd, rsil, rhigh), following the node
down through the deck's own subcircuits. A node under a device or cell that the deck does not
show counts as held. In the IP's netlist this drops `rt` alone, and the operating point sets it
from `rs` through the two resistors. A node that the rule keeps wrongly stops the run, so an
error cannot pass unseen.

Run from the same saved state (the sparse run's `calibrate_free` deck), KLU without `rt` and the
sparse solver with it gave the same 771 time points and output edges within 1e-4 ps.

## Free runs and the pulse logic's enable flop

The first KLU run of the loop bench moved its figures (deterministic jitter 5.18 against
4.31 ps). Its preset search starts from an operating point, and there the sense flop and the
pulse logic's enable flop, never clocked, took the other of their two states under KLU than under
the sparse solver. The ring's edges stayed within 1e-4 ps, but the free run at the operating
codes (`calibrate_free`) then started with the enable flop enabled under the sparse solver, so
its first window injected and the ring's edges moved by 30 ps against the KLU run. The runs
after it started from that phase, and the trim search, the sense reads and the run in lock
followed it. The sparse deck with the enable flop set as KLU had left it ran within 0.004 ps of
the KLU run.

A free run from a saved state now starts with the enable flop disabled, as the runs in lock
already did, since injection is held off and the first window must stay closed. After that
change the two solvers agree within 0.04 ps on every steady-injection run's edges. What is left
comes from the sense flop's internal stack node `lqm`, which floats while the flop holds and
keeps whatever the operating point gave it. In the run in lock the output edges agree within
0.11 ps for the first 25 reference cycles. Then one sense decision at the flip (half the signs
are early there) goes the other way, and the tracker's code sequences part by one move, so the
deterministic jitter and the spur over the read cycles differ by 0.5 ps and 1.3 dB.

## Figures

Loop bench, `signoff sim signoff/ascilo.toml loop --corner tt_1v20_25c --at ndiv=10`, the two
runs of each pair at once on 8 cores shared with other work:

| Figure | CI 6e4a7d3 | sparse, tree of b4305ca | KLU, sim 89f9d13 | sparse, b4305ca with c19ffd3's free run | KLU, sim c19ffd3 |
|---|---|---|---|---|---|
| deterministic jitter (ps) | 4.31 | 4.31 | 5.18 | 4.64 | 5.14 |
| spur (dBc) | -63.88 | -63.88 | -65.71 | -64.45 | -65.74 |
| locked, whole acquisition settled at cycle, cycles | yes, 33, 60 | yes, 33, 60 | yes, 33, 60 | yes, 33, 60 | yes, 33, 60 |
| carry at read cycle | 22 | 22 | 22 | 22 | 22 |
| power (mW) | 2.04 | 2.035 | 2.035 | 2.035 | 2.035 |
| calibrated trim | 20 | 20 | 20 | 20 | 20 |
| β, hold (ps) | 0.399, 38.1 | 0.3988, 38.09 | 0.3990, 38.09 | 0.3988, 38.09 | 0.3990, 38.09 |
| correction left at fine 10 and 117 (ps) | -1.46, 0.97 | -1.46, 0.97 | -1.33, 1.36 | -1.26, 1.41 | -1.32, 1.35 |

| Time, loop bench | sparse, b4305ca | KLU, 89f9d13 | sparse with the free-run change | KLU, c19ffd3 |
|---|---|---|---|---|
| wall, processor (s) | 1378, 1360 | 1412, 1393 | 1344, 1343 | 1336, 1335 |
| run in lock (s, time points) | 420, 45486 | 426, 45497 | 395, 45500 | 394, 45504 |
| whole acquisition (s, time points) | 565, 61605 | 559, 61613 | 536, 61605 | 530, 61613 |

Other benches at tt_1v20_25c, `signoff sim signoff/ascilo.toml BENCH --corner tt_1v20_25c`:

| Bench | Figures, CI 6e4a7d3 | Figures, KLU (sim c19ffd3) | Sparse run, wall (s) or figures | KLU (s, wall, processor) |
|---|---|---|---|---|
| tuning | f_low 0.614, f_high 1.557, overlap 29.8, fine step 0.073 | 0.6136, 1.5568, 29.78, 0.0731, the sparse run's every figure | 220 (tree of b4305ca) | 218, 218 |
| bias | settle 16.7 ns, start 0.034 µs | 16.7, 0.034, the sparse run's every figure | 115 (tree of b4305ca) | 117, 117 |
| delay | | step_max 24.269 ps, range 620.64 ps, delay0 282.07 ps, monotonic | | 133, 133 |
| model, N = 10 | ij_rms 5.10 ps, pj_fallback 0.95 ps, track_bw 7.63 MHz, lock_time 12.23 µs | 5.101, 0.95, 7.626, 12.23 (sim d313815) | the same (b4305ca with d313815's change) | both N at once: 156, 307 (sparse 153, 302) |
| model, N = 8 | ij_rms 6.14 ps, pj_fallback 1.44 ps, track_bw 8.03 MHz, lock_time 12.26 µs | 6.141, 1.445, 8.029, 12.26 (sim d313815) | 6.142, 1.444, 8.027, 12.26 | |

The tuning and bias runs under KLU read every printed figure as the sparse runs. The model
bench's noise decks ran on the sparse solver (74 analyses) and its other decks on KLU (29).

## The model bench's settling run

The model bench at sim c19ffd3 moved under KLU (integrated jitter 5.11 against 5.10 ps, tracking
bandwidth 7.61 against 7.63 MHz, hold 34.4 against 28.2 ps at N = 10), for the cause found in the
loop bench. Its settling run of the ring core and reference chain starts from an operating
point with the reference running and injection held off, and under KLU the enable flop came up
enabled, so the first window injected and the map runs started 50 ps away in phase from the
sparse run's. The cold-start settling runs of the chain and of the IP (the agreement bench) now
hold the enable flop disabled at their operating point. With that change the two solvers give
every N = 10 figure alike. At N = 8 the model's own sense offset reads 13.54 ps under KLU and
14.49 ps under the sparse solver, and its trim step 0.541 against 0.486 ps, with the rows'
figures within 0.002. That difference is not explained yet.

## Runs

The sparse runs are `signoff sim` on copies of the tree of b4305ca, with the change of c19ffd3
or d313815 where the table says so, beside the KLU runs from the branch at the named commit.
The times are /usr/bin/time's wall and processor (user and system) times of the `signoff sim`
command. A model run holds two ngspice processes at once, one for each N. The DNL, pulse,
injection and agreement benches were not run under KLU, and no bench was run at another corner.
