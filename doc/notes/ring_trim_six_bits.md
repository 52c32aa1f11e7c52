# Six-bit replica trim

The replica trim has six bits, `t[5:0]`, of binary-weighted nmos varactors, 0.18 µm long, on the replica's node, each bit with a driver for every 0.15 µm of its width. Bits 0 to 2 are single fingers of 0.15, 0.3 and 0.6 µm, bits 3 to 5 one, two and four fingers of 1.2 µm. A higher code lightens the replica, so `own` falls earlier. ph0 carries the same six varactors, held at code 28. The divider's clock now comes from a two-inverter buffer on ph0 inside the ring, `divider_clock`, and the replica carries a dummy of the same buffer, so no ph0 wire leaves the ring core and the stand-ins for ph0's outside load are gone.

## The trim alone on the replica

With the units on the replica alone and nothing on ph0, `own` fell 57 to 122 ps after `inj` at code 32 over the corners (two units of 0.15 µm by 0.13 µm a step, N = 10 and N = 8, fine 64). A unit that is switched off still loads its node through its overlap and depletion capacitance, about two thirds of what it adds when on, and 126 of them outweighed everything else on the node. Injection on asks for `own` 7 to 13 ps before `inj` (below), so no code of such a trim reaches it.

A trim of the replica's pull-down current was tried instead, switched stacks of starve devices on the replica stage's starve node, which leaves ph0 and the replica with the same devices on their nodes. The switches' junctions on that node advanced `own` by 9 ps at ss_1v14_125c and N = 10 and by 35 ps at ff_1v26_m40c and N = 8 at code 0, and the step was 0.72 ps a code in the lower half of the range and 0.44 ps in the upper half at ss_1v14_125c. It was dropped.

The copy on ph0 makes the two nodes equal at its own code. Held at code 32, it left the code at which injection leaves no correction about 3 codes above 32 on average, so it is held 4 codes heavier, at 28.

## Step and range

Scratch runs of the ring core's schematic (`spice/ring_core.sp` with the divider on `divider_clock`, the output buffer into the clock spine's input and kit inverters on `inj` and `own`), injection held off, free-running at fine 64 in the band the loop bench used in the last clean-clone CI run, 5 ps time steps, trap. The figure is the mean of `own`'s fall minus `inj`'s over 10 ns after 10 ns from the rails (ss_1v14_125c over 8 ns after 6 ns from the crowbar point).

| Corner | N | Coarse | Ring GHz | Code 0 ps | Code 32 ps | Code 63 ps | Mean step ps | Largest 15-code mean step ps | Carry steps ps | Range around 32 ps |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_1v20_25c | 10 | 10 | 0.986 | 4.48 | -9.06 | -23.63 | 0.446 | 0.484 | 0.35 to 0.39 | +13.5, -14.6 |
| ss_1v14_125c | 10 | 12 | 1.003 | 5.59 | -4.69 | -15.68 | 0.338 | 0.364 | 0.28 to 0.31 | +10.3, -11.0 |
| ff_1v26_m40c | 10 | 8 | 0.977 | 3.04 | -12.08 | -28.42 | 0.499 | 0.544 | 0.41 to 0.46 | +15.1, -16.3 |
| tt_1v20_25c | 8 | 4 | 0.784 | 4.47 | -13.56 | -32.96 | 0.594 | 0.645 | 0.48 to 0.53 | +18.0, -19.4 |
| ss_1v14_125c | 8 | 4 | 0.796 | 6.15 | -8.87 | -24.79 | 0.491 | 0.527 | 0.41 to 0.45 | +15.0, -15.9 |
| ff_1v26_m40c | 8 | 3 | 0.776 | 3.62 | -16.11 | -37.11 | 0.647 | 0.697 | 0.54 to 0.59 | +19.7, -21.0 |

The carry steps are those into codes 16, 32 and 48, where the wide fingers take over from the narrow ones, and they are the smallest, so the trim is monotonic. The largest single step found is the least significant bit's near the top of the range, 0.72 ps from code 50 to 51 at ff_1v26_m40c and N = 8, where single steps were read from code 48 to 52 and from 55 to 56. Elsewhere single steps were read only at the carries, and every 15-code mean is 0.70 ps or less. The range reaches ±19 ps only at ff_1v26_m40c with N = 8. The step's share of the stage delay is not the same at every corner: 0.34 ps at ss_1v14_125c and N = 10 against 0.65 ps at ff_1v26_m40c and N = 8, a ratio of 1.9, while a step of 0.75 ps or less and ±19 ps on 63 steps allow 1.2. The varactors are sized for the step, since the step sets the calibration's resolution, and the range at ss_1v14_125c and N = 10 is ±10.3 ps. This is not fixed.

## Where injection on puts the zero

The loop bench of the last clean-clone CI run found the trim with injection off and then read, in steady state with injection on, the correction left at the sense's flip (`correction_at_steady_flip_ps`, from `calibrate_race_ps`, `race_at_flip_ps` and `race_slope`). The same scratch deck with the previous ring at that run's codes and found trim gives `own` minus `inj` there. `own` has to fall earlier by the correction left for injection on to leave none, so the target is the difference of the two, and the zero is the code at which the six-bit trim reaches the target, interpolated in the measured codes 0, 15, 16, 31, 32, 47, 48 and 63.

| Corner | N | Found trim | `own` - `inj` there, ps | Correction left, ps | Target, ps | Zero code |
|---|---|---|---|---|---|---|
| tt_1v20_25c | 10 | 8 | 3.65 | 14.43 | -10.78 | 35.7 |
| ss_1v14_125c | 10 | 0 | 8.16 | 18.00 | -9.84 | 46.8 |
| ff_1v26_m40c | 10 | 11 | 0.36 | 7.64 | -7.28 | 22.1 |
| tt_1v20_25c | 8 | 0 | 8.67 | 21.42 | -12.75 | 30.5 |
| ss_1v14_125c | 8 | 19 | -0.47 | 7.59 | -8.06 | 30.2 |
| ff_1v26_m40c | 8 | 0 | 8.61 | 16.15 | -7.54 | 18.4 |

Every target has the same sign, so the trim keeps six bits. The zeros lie between codes 18.4 and 46.8, 30.6 on average.

## Drawn core

The trim's copy on ph0 and the replica's trim are drawn as two rows of the same six varactors in the same order, and the divider's clock buffer stands past the replica's copy of stage 1, so that the tracks of ph0 and the replica end near the same place. With the ring nets' tracks in their order of first use, ph0 carried 49.4 fF of extracted wiring and the replica 58.3 fF, most of the difference in the replica's longer risers to a higher track. ph0 and the replica now trade track levels from one ring row to the next.

With every bit drawn as fingers of 0.15 µm, each of the two varactor rows put 22 fF of wiring on its node, ph0 carried 55.8 fF and the replica 56.1 fF, and `core_range_high` failed at ss_1v14_125c with 0.9506 GHz (signoff run signoff/ring_core.toml). Bits 2 to 5 drawn as 0.6 and 1.2 µm fingers and the divider clock buffer's first stage at minimum size bring the wiring to 42.9 fF on ph0 and 43.2 fF on the replica, 0.30 fF apart, and the same run passes with 1.0054 GHz at ss_1v14_125c, 1.2211 GHz at tt_1v20_25c and 1.4363 GHz at ff_1v26_m40c. The margin at ss_1v14_125c is 0.5 %, against 2.5 % before the change, since ph0 now carries the trim's copy and the clock buffer inside the core.
