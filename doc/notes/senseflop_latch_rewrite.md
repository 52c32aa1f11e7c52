# Sense flop decision rewritten when its first-fall flops clear

## Cause

The two first-fall flops of the sense flop take `arm` as data, so they clear on the first falls of `inj` and `own` after `arm` falls. The set-reset latch that holds the decision was open at all times. When the winner's flop cleared while the loser's was still set, the mutual exclusion granted the loser, and the loser's side reset the latch. q then changed about a ring period after `arm` fell, inside the logic's input path.

A clearing gap of 40 ps, with the winner's flop clearing first, does not rewrite the latch on the bench. The loser's flop has to stay set longer than the mutual exclusion and the latch take to hand over, which at tt_1v20_25c lay between 150 ps (held) and 200 ps (rewritten) in a scratch deck. In the IP the gap reaches a whole ring period when `arm` falls between the two clearing falls. The winner's flop then clears at the fall just after `arm`, and the loser's flop one ring period later.

## Fix

An inverter of `arm` drives a node `closed`, and each NAND of the latch became an OR-AND-invert gate. While `arm` is low, a wide PMOS in series with the set device cuts the set path, and a minimum NMOS in parallel with the set device keeps the hold path, so the latch is a pair of cross-coupled inverters that holds q and ignores the mutual exclusion until `arm` rises again. By then both flops are cleared, so the latch holds until the next arming decides. `hit` needed no change, since its flop is clocked once an arming by `reach`.

The set devices stayed at 0.42 µm and the series enable PMOS is 1.26 µm. A first version with both series PMOS at 0.84 µm moved the offset by −0.34 ps at tt_1v20_25c, −0.37 ps at ss_1v14_125c and −0.35 ps at ff_1v26_m40c (signoff sim). The latch loads `won` and `wij` differently in its two states, and wider devices on those nodes made that difference larger.

At ss_1v14_125c, `closed` rises 77 ps after `arm` falls (55 ps at tt_1v20_25c). A flop still clears at a fall that comes only 6 to 19 ps after `arm` falls, but its output falls 117 to 248 ps after that fall over the corners, so the latch is closed well before the mutual exclusion changes. This was a scratch sweep of the bench case with `arm` falling 190 to 6 ps before the winner's clearing fall, at every corner, and q held in every run.

## Bench

The bench's new case decides with `inj` and `own` 40 ps apart, in both orders, lets `arm` fall 0.8 ns later and about 190 ps before the winner's next fall, and makes the loser's input skip one fall so that its flop clears a ring period after the winner's. It prints the largest departure of q from its level at the fall of `arm`, `q_change_own_first_v` and `q_change_inj_first_v`. The case fails the bench if the decision before `arm` fell is wrong or if the two falls are not 35 to 45 ps apart. The open latch had always settled to q low before the first arming (seen at three input delays at tt_1v20_25c). The closed latch keeps the operating point's q high instead, so the bench now starts every run with q low by an initial condition, and the offset is still taken after a decision of zero.

## Results

Each figure is from `signoff sim signoff/ascilo.toml senseflop` at the corner named. "Before" is the bench and circuit of a2ee0d2. "Old circuit" is the new bench run against the sense flop of a2ee0d2 in a scratch copy of the tree.

| Figure | Corner | Before | Old circuit | New circuit |
|---|---|---|---|---|
| offset_ps | tt_1v20_25c | 1.576 | 1.582 | 1.5085 |
| offset_ps | ss_1v14_125c | 2.071 | 2.077 | 2.016 |
| offset_ps | ff_1v26_m40c | 1.272 | 1.247 | 1.174 |
| fall_to_q_ps | tt_1v20_25c | 377.43 | 377.44 | 400.09 |
| fall_to_q_ps | ss_1v14_125c | 532.66 | 532.68 | 563.24 |
| fall_to_q_ps | ff_1v26_m40c | 271.18 | 270.91 | 286.29 |
| power_uw | tt_1v20_25c | 49.965 | 49.965 | 50.826 |
| power_uw | ss_1v14_125c | 45.402 | 45.401 | 46.15 |
| power_uw | ff_1v26_m40c | 57.26 | 58.992 | 58.18 |
| q_change_own_first_v | tt_1v20_25c | | 1.2 | 0.000161 |
| q_change_own_first_v | ss_1v14_125c | | 1.1375 | 0.002327 |
| q_change_own_first_v | ff_1v26_m40c | | 1.26 | 0.000209 |
| q_change_inj_first_v | tt_1v20_25c | | 1.2001 | 0.00021128 |
| q_change_inj_first_v | ss_1v14_125c | | 1.1401 | 0.00020438 |
| q_change_inj_first_v | ff_1v26_m40c | | 1.2601 | 0.00022774 |

The decision point moved by −0.06 to −0.10 ps. At ss_1v14_125c, 2 mV of the own-first figure is the tail of q's rise, which is still settling when `arm` falls. The old circuit's power differs between the two benches at ff_1v26_m40c because its latch is rewritten inside the power run's window, depending on its starting state.

The loop at 45 % reference duty was not run, nor were the other benches that load `arm` and `reach` with the sense flop (delay, pulse), whose `arm` load grew by one inverter input.
