# Flow constraints for the fraction and the falling-edge flops

## What failed

The first constraints after the change failed in three places at the slow Liberty. The recovery of the two falling-edge flops from `rst_n`, whose input delay was 4 ns, missed the falling edge by 1.5 ns before placement. OpenSTA warned that `fx[0]` and `fx[1]` had no output delay, which the flow bench refuses. After routing, the paths from `js` to `fx` and from `div` to `fx` missed their bounds, 1.2 ns and 2 ns, by up to 0.48 and 0.37 ns as the decoder grew its kept gates and multiplexer tree.

## Cause

The bounds on `fx` were set by guesses at what the windows need rather than by the windows' rule. A delay from `js` to `fx` moves every window alike and does not change its on-time. The steering that changes as `div` falls does not reach `fx` directly: through states 0 and 1 the held flops show each unit, and they hand over to the steering at the boundary into state 2, through `js[1]` and at least four cells.

## Fix

`rst_n` is released within 2 ns of the rising edge, so the falling-edge flops recover half a period later. `fx` has an output delay of 0 on `clk`, which only makes it an endpoint of two bounds. The path from `js` to `fx` is bounded at 2.5 ns only to keep it from growing unnoticed, and the path from `div` to `fx` at 2.5 ns, the two ring cycles at 1.0 GHz plus the handover's own cells.

## Runs

The flow in a scratch folder with `flow/config.mk` (`make ... finish`, 2 cores, 8 min 22 s), `signoff sim signoff/ascilo.toml flow` four times as the decoder changed, and OpenSTA on each `6_final.v` with its parasitics and each Liberty. The last run met setup with 0.1090 ns on the path from `div` to `fx[0]` and hold with 0.1074 ns. There the steering reaches the held flops' multiplexer 1.77 ns after `div` falls, at the slow Liberty with the clock tree, and the handover from `js[1]` reaches its select 0.79 ns after `js[1]` changes, so at 1.0 GHz the steering settles about 1 ns before the handover.
