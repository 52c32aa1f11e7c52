# Ring core supply and the package network

The ring core runs from its own pins, `vdd_ring` and `vss_ring`, and holds 96 pF of MIM (`cap_cmim`, 40 tiles of 40 µm square, about 64 000 µm² at 1.5 fF/µm²) between them. The output buffer runs from the same pins. The reference path, the sense flop, the divider and the logic share `vdd` and `vss`, where the logic's flow places the kit's decoupling cells.

## Bench model

The IP's top deck feeds every supply pin from an ideal source at the corner's supply through its own bond wire and package, and draws the logic's current from `vdd` at the die.

| Item | Value | Source |
|---|---|---|
| Each pin, `vdd`, `vss`, `vdd_ring`, `vss_ring` | 1 nH in series with 0.5 Ω | architecture |
| Each die ground to the board | 2 pF in series with 20 Ω | estimate, pads and substrate |
| Decoupling on `vdd` | 9072 `sg13g2_decap_8` and 2362 `sg13g2_decap_4`, 364 pF at tt | flow bench, sim 3f9c85c |
| Cell capacitance at 1.2 V, tt | 35.5 fF (`decap_8`), 17.9 fF (`decap_4`) | AC run of the kit cells |
| Logic's charge an edge | 38.1 pC, 4.57 mW at 100 MHz and 1.2 V | flow bench, CI 6e4a7d3 |
| Logic's current | triangle, 100 ps rise, 300 ps fall, 189 mA peak, from `ref_clk`'s edge | |

The MIM was sized in an open-loop run of the IP at tt_1v20_25c (coarse 14, fine 64, 1.109 GHz, the reference running and injection off). The ring drew 1.3 mA, and its rail read 0.70 mV peak to peak with 96 pF and 1.49 mV with 48 pF, the same with the logic's draw on or off. With its two pins the rail resonates at 360 MHz. The logic's 38.1 pC against 364 pF drops `vdd` by about 105 mV after each reference edge, and `vdd` then rings at about 190 MHz for several nanoseconds.

## Results

Loop bench at tt_1v20_25c, `signoff sim signoff/ascilo.toml loop --corner tt_1v20_25c --at ndiv=N`, against CI 23d9ec9 on an ideal supply.

| Figure | N = 10, CI 23d9ec9 | N = 10, buffer on `vdd` (sim a12bfbb) | N = 10, buffer on `vdd_ring` (sim 079d275) | N = 8, CI 23d9ec9 | N = 8, buffer on `vdd` (sim a12bfbb) | N = 8, buffer on `vdd_ring` |
|---|---|---|---|---|---|---|
| locked | 1 | 1 | | 1 | 1 | 1 |
| dj_pp_ps | 3.64 | 49.04 | | 2.18 | 47.05 | 3.49 |
| spur_dbc | −65.34 | −36.70 | | −63.78 | −38.31 | −54.97 |
| power_mw | 2.04 | 2.038 | | 1.76 | 1.757 | 1.759 |
| ring_ripple_mv | | 0.84 | | | 0.78 | 1.68 |
| vdd_ripple_mv | | 157.19 | | | 157.03 | 157.08 |
| correction left at fine 10 and 117 (ps) | −1.12, 1.60 | −13.25, −17.53 | −2.25, 3.54 | −2.15, 2.08 | 1.91, 5.43 | |
| hold_ps | 38.1 | 37.36 | 38.44 | 41.9 | 42.24 | |

The N = 8 run with the buffer on `vdd_ring` was made on the tree of a12bfbb with that one line changed, which 079d275 holds.

## The output buffer on the shared supply

With the buffer on `vdd`, the deterministic jitter at `clk_out` rose to 49 ps at N = 10 while the ring's own edges stayed clean: over the same 40 read cycles the replica's output `own` read 7.5 ps and −75 dBc, and `clk_out`'s edges, averaged by their place in the reference cycle, lay 24 ps late on the second edge after the reference and 19 ps early on the fourth. The buffer's delay follows the ringing of `vdd` after each of the logic's edges. The correction left at fine 10 and 117 also moved, to −13 and −18 ps, and came back to −2.25 and 3.54 ps once the buffer left `vdd`, which points to the buffer's input load on `ph2` changing with its supply. On `vdd_ring` the buffer adds about 0.9 mV to the ring rail's ripple, and at N = 8 the jitter fell from 47.05 to 3.49 ps.
