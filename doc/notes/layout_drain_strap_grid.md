# Drain strap off the drawing grid

The first drawing with the range select failed the kit's off-grid rules on Metal1, Metal2, Metal3, Via1 and Via2 (all features on a 5 nm grid) at one device of the DAC's nmos row. The drain strap sits at half of the device's active height, and the degeneration device `xmg`, resized to 0.665 µm, put that middle at 0.3325 µm. Every earlier device was a whole number of 10 nm wide, so its middle fell on the grid.

The strap's height is now rounded to the 5 nm grid, which leaves every other device where it was, and DRC passes. The failure was shown by `signoff run signoff/ring_core.toml --only drc,lvs` on the drawing of the working tree before commit 4183f8a, where LVS already matched.
