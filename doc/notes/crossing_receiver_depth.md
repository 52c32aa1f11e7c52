# The divided domain decoded the Gray word between the edges of div

## What failed

The first flow run with the crossing reported a setup slack of −4.27 ns at floorplan, 54 endpoints failing, worst at the falling-edge flop `fraction_unit.fixed_first`, whose bound from the rising to the falling edge of `div` is 4.5 ns. With only comparisons left between the two edges, OpenSTA on the synthesised netlist at the slow Liberty still read −2.23 ns on the divided clock's own period (4 ns) from the falling-edge register back to itself, and −0.24 ns from the move's pair to the acknowledge flop, against the 2 ns bound from `clk` to the falling edge of `div`; the paths from `n10` failed that bound by 3.5 ns.

## Cause

Between the rising edge that samples the Gray word and the falling edge that loads the pair, the receiver decoded the word to binary (a chain of ten exclusive-ors), subtracted N × fine, chose the carry, looked up the two lengths and compared them for the held flops. Once that was moved ahead of the rising edge, the Gray words of the codes one step away were still built from N × fine + k of the register, an adder and a product inside one divided period, and the acknowledge compared the register's pair with the move's pair. `n10` steers every one of these paths.

## Fix

Only comparisons with the sampled word lie between the two edges. The falling-edge register keeps E beside its pair, so the codes one step away are an increment and a decrement of it; the pairs one step away with the carry, and the lengths and held flops of each, are worked out from the register, and the word chooses between them by two 11-bit equalities. The sender sends the move's E (`pair_code`) beside its pair, set a reference period after the pair from its own registers, so that neither the tracker's sign nor the receiver reaches an adder, and the acknowledge compares the word with the register once a flop says that the pair was loaded. `n10` changes only with a restart, which moves the code by request, so its paths into the divided domain are false.

## Runs

`signoff sim signoff/ascilo.toml flow --corner tt_1v20_25c` from this worktree, stopped after the floorplan's repair (−3.53 ns left, then −2.84 ns), and OpenSTA on the flow's `1_2_yosys.v` with the slow Liberty and `flow/ascilo_control.sdc`, without placement, after each change.
