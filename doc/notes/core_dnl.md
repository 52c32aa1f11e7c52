# Coarse DNL of the drawn core

## What was missing

The DNL rows of the IP read the schematic's band tables, and the drawn core's bench read no DNL. A reading of the drawn core in the whole `ascilo` at ss_1v14_125c, each code of range 2 held 30 ns one after another at fine 0 and read 16 to 29 ns after each step, gave +0.90 to +1.02 LSB for the first step, from code 0 to 1.

## Bench

`bench/core_dnl.py` runs the merged netlist of the drawn core alone, loaded as in the core bench, with its inputs from sources. Every band of every range at fine 0 runs from its own operating point, where the DAC's bias lines start at their held level, and is read over 8 cycles of ph1 after 10. The two halves of the read must agree within 0.2 %, or the bench fails. The DNL of each range is taken from its 32 bands as in the tuning bench, the mean step end to end. Rows `core_dnl_high` and `core_dnl_low` in `signoff/ring_core.toml` hold the largest and least over the four ranges within ±0.8 LSB at the three corners.

Fine 0 alone is read, since the schematic's DNL at fine 0 and at fine 127 differ by at most 0.018 LSB in any range and code at ss_1v14_125c (tuning bench, sim a8a0840).

## Faults of the bench on its way

- **Time step.** At 22 steps a ring cycle the period read 0.3 % longer than at 33 and wandered by 1e-3 from cycle to cycle as the edges slid along the time grid. The bench runs about 31 steps a cycle, and each band takes its step from the band above, so that the solver's error is nearly the same in every band. When the top band ran at 7 % more steps a cycle than the rest, range 3's last step at ss_1v14_125c, where a step is 0.55 % of the frequency, read -0.46 against -0.56 LSB; the top band now takes its step from a short probe of itself.
- **Halves too tight for the grid.** In range 0 at ff_1v26_m40c an edge landed up to 1.3 ps off as it slid along the grid, and where a period held a whole number of steps and a half, successive periods alternated by 1.3 ps. Two halves of three cycles then read 3.6e-4 apart, and two of four 1.2e-3 apart, on a settled ring. The halves are now four cycles each and must agree within 2e-3; eight cycles read within about 2.6e-4.
- **Settling.** From its operating point the period in range 2 at ss_1v14_125c, at 100 steps a cycle, comes within 1.5e-4 of its settled value by the tenth cycle and within 1e-4 by the twelfth, so the read starts at the tenth. Bands next to one another settle alike.

The first step of range 2 at ss_1v14_125c does not depend on how the code is reached. A run that held codes 0, 1 and 2 of range 2 one after another for 30 ns each, read 16 to 29 ns after each step, gave 0.69731, 0.70870 and 0.71978 GHz, a first step of +0.50 LSB against the mean step of the range as the bench reads it, where the bench reads +0.50 as well. The reading of +0.90 to +1.02 LSB was not reproduced, and why it read high is not known.

## Results

Sims b30a7ba, and CI 7426242 with the same figures, DNL in LSB, nominal devices, fine 0:

| Corner | Range 0 | Range 1 | Range 2 | Range 3 | Lowest and highest frequency at fine 0 (GHz) |
|---|---|---|---|---|---|
| tt_1v20_25c | -0.07, +0.07 | -0.10, +0.10 | -0.23, +0.20 | -0.41, +0.59 | 0.431, 1.375 |
| ss_1v14_125c | -0.14, +0.12 | -0.24, +0.21 | -0.37, +0.50 | -0.53, +0.69 | 0.425, 1.046 |
| ff_1v26_m40c | -0.04, +0.06 | -0.07, +0.06 | -0.14, +0.13 | -0.35, +0.37 | 0.473, 1.783 |

Every range meets ±0.8 LSB at every corner, and every band lies above the one below it. The largest DNL is the range's first step and the least its last, except in ranges 0 and 1 at ff_1v26_m40c, whose DNL stays within ±0.08 LSB. Range 2 at ss_1v14_125c, which holds 800 MHz there, reads +0.50 and -0.37 LSB. At ss_1v14_125c the drawn core's extremes lie within 0.06 LSB of the schematic's bands at fine 0 in ranges 2 and 3 (+0.56, -0.37 and +0.65, -0.54, sim a8a0840).

A first form of the bench, with one time step for each range, 12 cycles of settling and the top band's step from the schematic's bound, read the same bands at ss_1v14_125c within 0.008 LSB in ranges 0 to 2 and 0.029 LSB in range 3.

The bench takes about 19 core-minutes a corner, in two processes of about 9.5 minutes each, with six such processes on the machine at once (sims b30a7ba). In CI 7426242 its longest run took 12.5 minutes, and the drawn core's sign-off run 92.4 core-minutes against 22.8 in CI fa1a295.

## Runs

- `signoff sim signoff/ring_core.toml core_dnl --corner NAME` at the three corners, sims b30a7ba, all three at once.
- The first form of the bench at ss_1v14_125c, on the same netlist.
- Scratch runs on the same netlist at ss_1v14_125c: range 2's codes 0 and 1 for 120 ns from the start at 50 and 25 steps a cycle of 1.4 GHz; code 0 for 30 ns and then code 1 for 300 ns in one run; codes 0, 1 and 2 held 30 ns each; range 0's bands at 60 steps a cycle; and range 0's top band at ff_1v26_m40c under several time steps.
- `signoff sim signoff/ascilo.toml tuning --corner ss_1v14_125c`, sim a8a0840, for the schematic's DNL at fine 0 and 127.
