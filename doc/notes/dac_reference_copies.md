# The constant-gm reference's noise on nbias

## What failed

The model bench put the integrated jitter from 10 kHz to 40 MHz at 10.3, 11.3 and 11.2 ps rms at tt_1v20_25c, ss_1v14_125c and ff_1v26_m40c, against the 6 ps limit. Noise on `nbias` gave 10.1, 11.0 and 11.0 ps of it, and most of that came from the constant-gm reference's devices `xmr1` to `xmr4` and its resistors, which every unit source of the DAC copies through `pref`.

## Cause

A bias line's voltage noise turns into timing error as K<sub>V</sub> / (2π f) times the voltage, and injection removes the ring's phase as f / f<sub>bw</sub> below the tracking bandwidth. The two cancel, so every hertz of noise on `nbias` from 10 kHz up to 5.6 to 8.4 MHz counts alike. The reference's noise is mostly flicker below 1 MHz, and it matters there as much as near the band's upper end. A low-pass on the units' gate line removes only what lies above its corner, and its resistor adds 4kTR below it.

## Attempts

Each change was first weighed from `.noise` on `nbias` at the model bench's operating codes, with the corner's K<sub>V</sub> and β from the model bench (4.95, 2.30 and 7.55 GHz/V, β 0.396, 0.293 and 0.404). This reproduced the bench's DAC term of the design as it stood within 0.1 ps. The table gives the DAC term in ps rms, and the corner of the low-pass as read from `xmr4`'s share at ss_1v14_125c.

| Attempt | Change | tt | ss | ff |
|---|---|---|---|---|
| 0 | as it stood | 10.0 | 10.9 | 10.9 |
| 1 | rppd 0.5 × 96 µm from `pref` to the units' gates, cap_cmim 36 × 36 µm to vdd, corner 0.5 MHz | 7.0 | 7.6 | 7.9 |
| 2 | as 1 with rppd 0.5 × 200 µm, corner 0.3 MHz | | 7.0 | 7.3 |
| 3 | rppd 0.5 × 24 µm, cap_cmim 50 × 50 µm, corner 0.65 MHz | | 7.6 | 8.0 |
| 4 | 16 copies of the reference in parallel, no low-pass | 4.7 | 4.8 | 5.2 |
| 5 | as 4 with rppd 0.5 × 48 µm and cap_cmim 50 × 50 µm, corner 0.95 MHz | 4.5 | 4.6 | 5.1 |
| 6 | as 4 with every 2 × 2 µm PMOS of the reference and the DAC drawn 4 × 4 µm | 4.1 | 4.2 | 4.6 |
| 7 | 24 copies of the reference in parallel, no low-pass | 4.3 | 4.4 | 4.8 |

Attempts 1 to 3 leave 7 to 8 ps of DAC term, so the total stays above the limit. A corner near 10 kHz would take a time constant of about 16 µs, which the reference's 1 µs start and the lock time can't afford. Attempt 6 moved `nbias` by 1 mV at ff_1v26_m40c, about 0.75 % of the ring's frequency, so it was dropped to keep the tuning rows where they are. Doubling the widths and lengths of the NAND mirror moved `nbias` by 60 mV and was dropped too. The unit sources and the mirror alone leave 3.3, 3.3 and 3.8 ps, which no change to the reference removes.

Attempt 4 went through the model bench at ff_1v26_m40c and gave 5.85 ps in all, with 5.41 ps from the DAC, too close to the limit for a figure that moves by a few tenths of a picosecond between runs.

## Fix

The reference is now 24 copies in parallel (`m` on `xmr1`, `xmr2`, `xrs`, `xrt` and the two mirror PMOS), with no low-pass. Every node holds the same voltage, so the DAC's current and the bands do not move (`nbias` within 10 µV in `.op` at the operating codes), while the reference draws 24 times its current, about 0.42 mA or 0.5 mW at tt_1v20_25c.

| Corner | Integrated jitter (ps) | DAC term (ps) | Period jitter in fallback (ps) |
|---|---|---|---|
| tt_1v20_25c | 4.79 | 4.36 | 0.95 |
| ss_1v14_125c | 5.13 | 4.38 | 0.76 |
| ff_1v26_m40c | 5.40 | 4.93 | 1.13 |

These come from the model bench (`signoff sim signoff/ascilo.toml model --corner NAME`) on the final circuit. The tuning bench gave the same band ends as before, 0.634 and 1.598 GHz at tt_1v20_25c, 0.660 and 1.309 GHz at ss_1v14_125c, and 0.645 and 1.877 GHz at ff_1v26_m40c. The bias bench gave a settling time of 16.8, 23.4 and 12.9 ns after the coarse carry and a start of 0.034, 0.048 and 0.017 µs, against 26.1 ns and 0.227 µs at ss_1v14_125c before the change. The larger reference starts during the supply ramp itself, and at tt_1v20_25c it stands at 87 % of its final voltage when the ramp ends.
