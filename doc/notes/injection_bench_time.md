# Injection bench over its run-time budget

## What failed

In the sign-off run one injection bench run took 1000 to 1100 s of one core against a budget of 300 s. It made about 58 ngspice runs and 37,500 time steps: the loop bench's preset search (about 10,000 steps), a trim search, 19 map injections of 10 ns each, and at each of the two check codes a free run, a widening bracket, five bisections and long runs, all at 100 steps a ring period.

## Cause

Every injection restarted ngspice, which reads the kit's cell library and solves the operating point again (about 2.5 s under load). Each injection simulated 2 ns before its reference edge and six ring periods after it, and the decisions of the sense flop, which are final about 1.0 to 1.3 ns after the edge near the stable point, were run as long as the map's points. The preset search settled the ring for 30 ns from the operating point and measured its frequency over 14 ns runs.

## Fix

After the preset search, the trim search, the map and both checks run in one ngspice process in pipe mode. It reads the deck once, and every transient restarts from the same `.ic` state. Between runs the bench alters the reference source and the DC sources that drive the trim bits, the fine bits and `inj_en` through kit buffers. Injections start 0.1 ns into the run, and map points read the phase step from the ring edge between two and three periods after the edge. A run that only needs the flop's decision ends 1 ns after the later of the ring's fall and the window's close, and runs 0.4 ns longer when `hit` or `early` still moves in its last 250 ps.

Decisions use 50 steps a ring period, as the map does. At tt_1v20_25c with N = 10 the four bisection points of the fine 10 check gave the same readings at 50 and at 100 steps, so the flip lies in the same 2.5 ps bracket. The check search runs on the offset. Its first try aims at the race between the flop's two first-fall stages at which the flop flipped in earlier readings, and the second steps 2.5 ps past it, so the bracket usually closes in two runs. The preset search picks the band by a secant on the coarse code from 5 ns runs, and sets the fine code by a secant from the band's own state, with the frequency within 0.4 %.

ngspice buffers what it prints when its output is a pipe, so a first version that waited for an echoed marker hung with the marker still in ngspice's buffer. Each command now ends by touching a file, and a thread drains the output. A second version bisected on the reference time, and at ff_1v26_m40c with N = 8 the two bracket readings sat on ring falls a period apart, so the midpoint fell outside the window's reach.

## Shared search

The injection bench's preset search (`find_codes` and `fine_search`) and its trim search
repeated what the loop bench's own searches did, with shorter runs, a secant in place of a
bisection and a 0.4 % reach in place of 0.2 %. The loop bench called the injection bench's
search, trim, map and flip search once a run, and its own searches were gone. The deck's top
level and the open-loop runs that both use are in `bench/ip.py`.

## Done once

Both benches still ran that search, the map and the trim search at every corner and N, about
35 of the 115 core-minutes that the two took in CI 14eef1d. The injection bench's work is now one
function, `characterise`, which prints every figure the bench printed; the loop bench runs it
as its preparation, and the rows `injection_beta`, `injection_hold` and `sense_offset` read
`loop.beta`, `loop.hold_ps` and `loop.sense_offset_ps`. The injection bench holds no row, so
`signoff run` leaves it out, and it still runs alone with `signoff sim` for work.
