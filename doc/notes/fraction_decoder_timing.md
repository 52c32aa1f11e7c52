# Fraction decoder: where the windows change, and pulses at gate level

## What failed

The first decoder sampled the tracker's code at the rising edge of `div` and decoded the windows' lengths from that register straight into `fx`. Through the flow's synthesis step the path from `div` to `fx` was 3.6 ns at the slow Liberty, so the new selection could reach `fx` after the next window edge.

With the lengths registered at the falling edge of `div`, the RTL bench saw no runt, because in zero-delay simulation the decode settles at once. The decoder alone, synthesised by the flow's synthesis step and simulated in Icarus with the kit's cell models and the delays of the typical Liberty from OpenSTA, made 64 pulses in the 380 changes of k at N = 10, the shortest 0.151 ns, all in the ring cycle where the lengths change.

Three later forms failed the same simulation in other ways. With a flop that shows each unit's value through states 0 and 1 and the windows still starting at state 2, unit 0's windows came out 0.48 ns short at the slow Liberty, since their start fell on the boundary where the flop hands over and took the longer of the two paths. With the steering left to synthesis, one form made 293 pulses at the slow Liberty at N = 10 on Johnson steps far from any change of k. With a single gate module that was an and or an or by a static input, on-times were up to 0.32 ns off at the typical Liberty.

## Cause

A change of the four-bit lengths passes through other windows while the steering settles. The rule that no window begins or ends at the boundaries where the lengths change keeps each unit's correct value still there, but not the steering's transients. Merged by synthesis into one block of logic, a `js` bit reaches `fx` through reconverging paths, which glitch when it changes even with the steering still.

## Fix

The lengths are decoded between the rising and the falling edge of `div` and loaded at the falling edge, as the state enters 0. Through states 0 and 1 each unit shows a flop loaded at the same edge with its window's value there (unit 0 on only at length N, unit 1 from length N / 2 up). The windows start at states 3 and N / 2 + 3, and no window ends at the boundaries into states 0, 1 and 2, so no window edge falls where the flop hands over. Each window's gate and every multiplexer of the steering is a module kept whole through synthesis, each one cell: an and, an or, an inverter or a two-input multiplexer. `js[2]`, the first input of all eighteen windows, reaches them through two kept inverters, so that their load does not slow the counter's sampling of it; in the routed design that path had missed its 0.5 ns bound by 0.17 ns. `n10` is used directly, since it changes only with a restart.

The third forbidden boundary costs bow: at most 2.4 unit-cycles at N = 10 (2.1 before) and 2.0 at N = 8 (1.88 before), the N / 4 of the architecture's bound at N = 8.

## Runs

Gate-level simulation of the synthesised decoder alone: every k held and its on-time measured, then every change of k at seven times around the rising edge of `div`, with `div` 0.05 ns after the Johnson state's change, at N = 10 and 8. At the typical, slow and fast Liberty: no pulse, and the unit-cycles of a period within 0.08, 0.15 and 0.07 ns of k ring cycles at N = 10 (0.06, 0.11 and 0.05 ns at N = 8). The routed netlist of the whole logic is not simulated, and this simulation is not part of the project's tests, since it needs the flow.

The logic bench's `fraction_n10` case, run on copies of the decoder with one table entry changed so that a window ends at the boundary into state 0, 1 or 2, reports 27 runt pulses or periods with the wrong number of unit-cycles, so it catches a table that breaks the rule.
