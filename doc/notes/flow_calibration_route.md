# One routing violation after the calibration

Four runs of `signoff sim signoff/ascilo.toml flow` were made while the calibration was built,
each on 2 cores.

| Logic | Routing violations | Setup, hold slack (ns) | Power (mW) |
|---|---|---|---|
| 4 hits before each sum, trim signs in a 6-bit register | 0 | 0.1140, 0.1073 | 3.7526 |
| 16 hits before each sum, trim signs in a 6-bit register | 1 | 0.1557, 0.1315 | 3.7463 |
| 16 hits before each sum, trim signs counted in the sum | 0 | 0.1346, 0.0802 | 3.7278 |
| as the third, the count's bits named by a wire of their own | 0 | 0.1688, 0.1071 | 3.6511 |

The second run's detailed router kept one Metal3 spacing violation between `VDD` and `div` at
(481.04, 347.44) µm through all six of its iterations, and the flow stops there, so the bench
failed. The change from the first run was a compare constant, so the placement alone moved the
router onto a spot that it could not clear.

Fix: the trim search's early signs are counted in the calibration's sum, which is free once the
code has moved, and the sign register goes, six flops fewer. The third and fourth runs routed
clean. The fourth differs from the third only by a name, and its slack and power moved by up to
0.03 ns and 0.08 mW, so the placement moves with any change and nothing shows that the smaller
design routes clean for a reason. A later change may meet the same kind of violation; the limit
of six iterations is set in `flow/config.mk`.
