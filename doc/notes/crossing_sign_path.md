# The sender's comparisons lay behind the tracker's sign

## What failed

The routed logic missed setup by 0.097 ns at the slow Liberty (`signoff sim signoff/ascilo.toml flow --corner tt_1v20_25c`), on `crossing.code_gray` and `crossing.pair_fine` from `hit_sampled`. The run before it missed by 0.35 ns from the tracker's residue to the counter's window sums.

## Cause

The sender compared the tracker's next pair with the pair sent after the tracker had chosen that pair by the sign and the hit, which the falling-edge flops give half a reference period before the edge, so the comparisons and the Gray word's multiplexer lay on that half period. The count window's wait used the same comparison, unregistered, so the tracker's whole next state reached the counter.

## Fix

The tracker gives the five pairs that an edge may load and a one-hot choice of one; the sender compares each pair ahead of the choice and the choice only selects the results. The window's wait takes a flag that the sender registers at each edge (no move open after it), so a window opens one cycle after its start at the earliest.

## Runs

`signoff sim signoff/ascilo.toml flow --corner tt_1v20_25c` from this worktree, and OpenSTA on its `6_final.v` with `6_final.spef`, the slow Liberty and the 5 % derate.
