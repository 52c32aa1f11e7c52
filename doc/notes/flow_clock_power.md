# Power of the logic's clock tree

The first routed design drew 4.44 mW at the typical Liberty, of which 1.96 mW was the clock tree. The tree builder had chosen `sg13g2_buf_16` for all 94 of its buffers, although each leaf drives at most eight flops at 100 MHz.

Fix: `CTS_BUF_LIST` limits the tree to `sg13g2_buf_4`. The tree then draws 0.71 mW and the logic 3.17 mW, with the timing still met at both corners.

The 286 flops draw about 1.5 mW of internal power from their clock pins alone (5.4 µW each at 100 MHz, whatever their data), so the logic cannot reach 1 mW by the flow's settings. That needs fewer flops or clock gating in the RTL, and the platform lists the kit's clock-gate cells as not to be used.
