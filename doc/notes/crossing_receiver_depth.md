# The divided domain decoded the Gray word between the edges of div

## What failed

The first flow run with the crossing reported a setup slack of −4.27 ns at floorplan, 54 endpoints failing, worst at the falling-edge flop `fraction_unit.fixed_first`, whose bound from the rising to the falling edge of `div` is 4.5 ns.

## Cause

Between the rising edge that samples the Gray word and the falling edge that loads the pair, the receiver decoded the word to binary (a chain of ten exclusive-ors), subtracted N × fine, chose the carry, looked up the two lengths and compared them for the held flops.

## Fix

Only comparisons with the sampled word lie between the two edges now. From its falling-edge register the receiver works out the Gray words of the codes one step up, one step down and at the code held, the pairs one step up and down with the carry, and the lengths and held flops of each; the pair of an open move comes with its lengths from the crossing's registers. The sampled word chooses between them by two 11-bit equalities. A word more than one step away is held, since only a move can be further.

## Runs

`signoff sim signoff/ascilo.toml flow --corner tt_1v20_25c` from this worktree, stopped after the floorplan's repair (−3.53 ns left), then rerun on the changed receiver.
