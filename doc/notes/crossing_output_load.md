# The windows' and the bank's flops fed the receiver's own logic

## What failed

With the sender's comparisons ahead of the sign, the routed logic missed setup by 0.134 ns at the slow Liberty on the bound from `div` to `fx[1]` (2.5 ns) and by 0.04 ns on the new bound from `div` to `fine[2]` (1.5 ns).

## Cause

The receiver fed its length flops back as the lengths of the code held, and its integer flops into the pairs one step away, so the flops that drive the window tree and the bank's outputs carried that logic's load as well and were slower from `div`.

## Fix

The bank's integer has flops of its own that drive only the outputs, and the lengths of the code held are worked out again from k, so the length flops feed only the windows.

## Runs

`signoff sim signoff/ascilo.toml flow --corner tt_1v20_25c` from this worktree, and OpenSTA on its `6_final.v` with `6_final.spef`, the slow Liberty and the 5 % derate.
