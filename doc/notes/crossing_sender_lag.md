# The crossing took the tracker's code a reference period late

## What failed

The carry case of the logic bench, the crossing alone around a ring of exactly N cycles a reference period, read a code applied over a period two fraction steps away from the tracker's at every phase of `div`, at both N, on the dither that follows a carry (k at N − 2, N − 2, N − 1, N).

## Cause

The sender registered the tracker's registered pair, so the Gray word left one reference period after the edge that made the step, and the ring took it 1.5 to 2.5 periods after that edge. Over a period the ring then ran the code of two periods before, and a step that follows another by one period is two steps from it.

## Fix

The tracker gives its next pair (`next_fine`, `next_fraction`), which its register takes at the same edge, and the sender recognises a step by comparing that pair with the pair sent, so the word changes at the edge that makes the step and the ring takes it 0.5 to 1.5 periods later. The comparisons lie on the half-period path from the falling-edge flops of `early` and `hit`, and the Gray words of the codes one step up and down are worked out from the sender's registers ahead of the edge. The walk of the carry case was also made a tracker's walk: the tracking gear never steps twice the same way in two cycles.

## Runs

`bench/logic/logic_tb.sv` with `+case=carry +ndiv=10` and `+ndiv=8` in Icarus, from this worktree, before and after the change: largest difference 2 and then 1 fraction step at every slot.
