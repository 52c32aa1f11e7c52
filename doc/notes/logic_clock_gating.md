# Clock gating of the logic's idle flops

The gating below is on the branch `gating` (commits ae7e8b6 and 1fde329) and not in this tree's logic, because its routed design missed setup by 0.2459 ns in the divided clock's domain. `logic_power_stretch` in `signoff/pending` records it.

The routed logic drew 4.6695 mW at the typical Liberty in CI 3d0f30a, 2.61 mW of it in its 486 flops and 1.26 mW in the clock tree, against the stretch row of 1 mW. Each flop's clock pin draws about 5.4 µW at 100 MHz whatever its data, and most of the sequencer's, counter's and registers' flops hold still in lock.

## What is gated

Five of the kit's latch clock gates (`sg13g2_lgcp_1`) clock 141 of the 486 flops. Each gate sits in `ascilo_clock_gate`, which simulates the latch and the AND behaviourally and maps to the kit's cell through the platform's clock-gate map in synthesis. The flow sets the map's define, since the platform lists the cell as one the tools may not pick by themselves.

| Gate | Flops | Enable | In lock |
|---|---|---|---|
| `sequencer.sequence_gate` | 46, the state, the searches' codes and the pulses | the state's next value differs, idle or settle, a count's end, a restart, a lock restart, a pending count start or calibration | 1 cycle in 64 |
| `sequencer.windows_gate` | 10, the windows between calibrations | a count's end, or the clear while the count is not 0 | 1 cycle in 64 |
| `counter.result_gate` | 25, the Johnson sum, done, the error and counting | a start, a window's end, done, a Johnson step other than 0 | 2 cycles in 64 |
| `registers.settings_gate` | 35, the written settings, restart and lost | a write, restart, the lost event | never |
| `registers.read_gate` | 25, the read data | the read data's next value differs | only when the read register changes |

## Why each enable is safe

Every gated flop keeps its own next-state logic, so an enable that is high when nothing changes only costs power. What must hold is that each enable is high whenever a flop of its group may change.

* Outside idle and settle, the sequencer's search registers change only at a count's end or a lock restart, and a state's change, which the enable compares, covers the move from calibrate to track and from any state to idle. `count_start` and `calibrate` fall on the edge after they rise, and both rise only at a count's end or a lock restart. `count_long`, `inject`, `track` and `failed` follow the next state, so they hold while the state holds. A change of `inj_en` reaches the sequencer together with a restart, which the enable includes.
* `count_long` now resets to 1, the value that the idle state gives it at the first edge, so the gated flop agrees with the state from reset.
* The windows count moves only at a count's end or by its clear, and the clear changes nothing while the count is 0.
* The Johnson sum adds the step, so it holds while the step is 0, and it is cleared only by a start or a window's end. The error is loaded at a window's end, done falls on the edge after, and counting is set only by a start. In lock the Johnson state is sampled at the same phase every cycle, so the step is 0.
* The settings change only with a write, restart follows the write of control, and lost is set by the lost event and cleared by a write.
* The read data's enable compares its next value with the present one.

The Johnson and Gray synchronisers, the guard count on `div`, the tracker, the crossing, the fraction unit and the lock detector are not gated.

## Checks

`python3 bench/logic.py` printed every case, line for line, as it did on 3d0f30a, with `failures = 0`. `python3 -m pytest -q tests` passed 410 tests, and the loop test that needs the built co-simulation image passed once that image was made. A probe of the logic bench's `noise` and `calibration_repeat` cases counted the enables over the locked cycles.

| Gate | Noise case, 10,000 locked cycles | Repeat case, 66,992 locked cycles |
|---|---|---|
| sequence | 156 | 1047 |
| windows | 156 | 1046 |
| counter result | 312 | 2092 |
| settings | 0 | 0 |
| read data | 1 | 1 |

## Flow results

`signoff sim signoff/ascilo.toml flow --out build/flow_gated` on commit ae7e8b6 routed with 0 violations on 2 cores, but missed setup.

| Figure | CI 3d0f30a | ae7e8b6 |
|---|---|---|
| Detailed routing violations | 0 | 0 |
| Worst setup slack, slow and fast | 0.0042 ns | −0.2459 ns, slow |
| Worst hold slack, slow and fast | 0.0913 ns | 0.0913 ns, fast |
| Power of the logic, typical | 4.6695 mW | 4.7204 mW |
| Flops | 486 | 486, and 5 clock gates |
| Clock tree and gates | 1.26 mW | 1.30 mW |

The gates' enables are timed against the gates' clock pins. Their least setup slack at the slow Liberty is 0.37 ns, on the read data's enable from `address`, and their least hold slack 0.52 ns. The gated flops are timed on the clock through the gates.

The paths that fail lie in the divided domain and none passes through a gate. The worst runs from `fraction_unit.fine[1]` to `fraction_unit.fine[3]` through a chain of about twenty buffers that the repair after the clock tree inserted, and the bounds on `fx` and `fine` miss by 0.05 and 0.12 ns. The same bounds kept 4 to 27 ps in CI 3d0f30a, and the path into `fraction_unit.fine[3]` was not among the five worst of the divided clock there, so the new placement alone took them below 0. The gating cannot go into the main tree until these paths have margin.

## Why the bench's power did not fall

The flow bench estimates the power without vectors. OpenSTA gives each gated clock the clock's toggle rate times the enable's probability, and it finds that probability from the probabilities of the flops' states, which it takes near one half. The sequencer's enable then comes out at 1.0, the read data's at 0.96 and the counter's at 0.91, so the estimate sees those flops clocked as before and adds the gates. The settings' enable comes out at 0.53, because `write` is given no toggles but is taken high half the time.

The same routed netlist, with the bench's activities and the enables set to what the probe counted in lock (one cycle in 64 for the sequencer and the windows, two for the counter, none for the settings and the read data), draws 3.7274 mW at the typical Liberty. The gated groups then draw 0.007 mW, and the clock tree and gates 0.96 mW. This figure is not the bench's.

## What draws the rest

In lock the 1 mW stretch is missed by about 2.7 mW. The tracker (92 flops, 0.49 mW), the counter's synchronisers and guard count (71 flops, 0.42 mW), the fraction unit (81 flops, 0.42 mW), the crossing (54 flops, 0.28 mW) and the lock detector (40 flops, 0.21 mW) run every cycle, and the clock tree draws 0.96 mW. Combinational logic draws 0.81 mW.
