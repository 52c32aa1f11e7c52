# Ring core supply and the package network

The ring core runs from its own pins, `vdd_ring` and `vss_ring`, and holds 96 pF of MIM (`cap_cmim`, 40 tiles of 40 µm square, about 64 000 µm² at 1.5 fF/µm²) between them. The output buffer runs from the same pins. The reference path, the sense flop, the divider and the logic share `vdd` and `vss`, where the logic's flow places the kit's decoupling cells.

## Bench model

The IP's top deck feeds every supply pin from an ideal source at the corner's supply through its own bond wire and package, and draws the logic's current from `vdd` at the die.

| Item | Value | Source |
|---|---|---|
| Each pin, `vdd`, `vss`, `vdd_ring`, `vss_ring` | 1 nH in series with 0.5 Ω | architecture |
| Each die ground to the board | 2 pF in series with 20 Ω | estimate, pads and substrate |
| Decoupling on `vdd` | 9072 `sg13g2_decap_8` and 2362 `sg13g2_decap_4`, 364 pF at tt | flow bench, sim 320aab3 |
| Cell capacitance at 1.2 V, tt | 35.5 fF (`decap_8`), 17.9 fF (`decap_4`) | AC run of the kit cells, by hand |
| Logic's charge an edge | 38.1 pC, 4.57 mW at 100 MHz and 1.2 V | flow bench, CI 6e4a7d3 |
| Logic's current | triangle, 100 ps rise, 300 ps fall, 189 mA peak, from `ref_clk`'s edge | |

The flow places the decoupling cells in the gaps that its fill cells took before, so its timing and power read as in CI 23d9ec9 (sim 320aab3: no route violation, 0.0616 ns of setup slack, 0.0996 ns of hold slack, 4.5701 mW).

The MIM was sized in open-loop runs of the IP at tt_1v20_25c made by hand on the circuits of c4c4e9a (coarse 14, fine 64, 1.109 GHz, the reference running and injection off). The ring drew 1.3 mA, and its rail read 0.70 mV peak to peak with 96 pF and 1.49 mV with 48 pF, the same with the logic's draw on or off. With its two pins the rail resonates at 360 MHz. The logic's 38.1 pC against 364 pF drops `vdd` by about 105 mV after each reference edge, and `vdd` then rings at about 190 MHz for several nanoseconds.

## Results

Loop bench, `signoff sim signoff/ascilo.toml loop --corner NAME --at ndiv=N`, with the output buffer on `vdd_ring` (sim 079d275, and sim 107bdb6 for tt_1v20_25c at N = 8 and for ff_1v26_m40c, the same circuits), against CI 23d9ec9 on an ideal supply.

| Figure | tt, N = 10 | CI 23d9ec9 | tt, N = 8 | CI 23d9ec9 | ss, N = 10 | CI 23d9ec9 | ss, N = 8 | CI 23d9ec9 | ff, N = 10 | CI 23d9ec9 | ff, N = 8 | CI 23d9ec9 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| locked | 1, acquisition settled at cycle 45 of 65 | 1, 33 of 60 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| dj_pp_ps | 6.22 | 3.64 | 3.49 | 2.18 | 3.94 | 3.01 | 4.24 | 3.86 | 9.27 | 2.79 | 4.89 | 3.83 |
| spur_dbc | −54.61 | −65.34 | −54.97 | −63.78 | −55.66 | −63.36 | −52.44 | −55.30 | −48.75 | −56.94 | −50.66 | −62.82 |
| power_mw | 2.041 | 2.04 | 1.759 | 1.76 | 1.927 | 1.93 | 1.646 | 1.65 | 2.298 | 2.28 | 2.009 | 1.99 |
| ring_ripple_mv | 1.69 | | 1.68 | | 1.24 | | 1.35 | | 2.09 | | 2.23 | |
| vdd_ripple_mv | 157.22 | | 157.08 | | 168.78 | | 168.98 | | 147.46 | | 147.33 | |
| beta | 0.403 | 0.401 | 0.384 | 0.402 | 0.294 | 0.291 | 0.373 | 0.364 | 0.355 | 0.381 | 0.310 | 0.315 |
| hold_ps | 38.44 | 38.1 | 38.22 | 41.9 | 36.27 | 36.9 | 39.61 | 39.5 | 29.96 | 29.1 | 28.53 | 30.1 |
| correction left at fine 10 and 117 (ps) | −2.25, 3.54 | −1.12, 1.60 | −1.83, 2.38 | −2.15, 2.08 | 0.52, 1.38 | −0.32, −0.17 | 0.45, 1.70 | 0.23, 1.44 | −0.36, 1.73 | 0.01, 1.69 | 2.12, 3.62 | −2.06, 0.44 |

At tt and N = 10 the carry came in read cycle 22, and the code applied over periods with k held differed from the logic's by at most 0.0018 LSB. The bench took 1645 s of one core there, its run in lock 448 s with 46 315 time points and its acquisition 670 s. The loop bench's time note gives 570 s for the same run in lock on an ideal supply (sims 7eeb181), so the package network adds no visible cost.

The spur rose by 3 to 12 dB at every run, and the deterministic jitter by 0.4 to 6.5 ps. Both stay inside `det_jitter` and `ref_spur`, but ff_1v26_m40c at N = 10 reads 9.27 ps against the 8 ps stretch. The ring's own rail is quiet, so the spur comes from the logic's draw on `vdd` reaching the ring through the blocks that share `vdd` and load the ring's nodes, or through `nbias`, which the pulse logic mirrors against `vss`. A run in lock at tt and N = 10 repeated from the same prepared state with the logic's draw removed drifted by 23 ps over its read cycles (sim 079d275, by hand), so the draw also moves the ring's mean frequency, which the zero-drift code then carries. These paths were not separated.

At tt and N = 8 the map's retard fell from 48.51 ps with the buffer on `vdd` to 38.22 ps with it on `vdd_ring`, at the same codes, so `injection_hold_n8` reads below its 40 ps there; at N = 10 the two sides moved by about 1 ps.

## The output buffer on the shared supply

The first runs on the package network had the output buffer on `vdd` (tt_1v20_25c, sim a12bfbb).

| Figure | N = 10 | N = 8 |
|---|---|---|
| locked | 1, acquisition settled at cycle 40 of 65 | 1 | 1 | 1 | 1 | 1 |
| dj_pp_ps | 49.04 | 47.05 |
| spur_dbc | −36.70 | −38.31 |
| power_mw | 2.038 | 1.757 |
| ring_ripple_mv | 0.84 | 0.78 |
| vdd_ripple_mv | 157.19 | 157.03 |
| hold_ps | 37.36 | 42.24 |
| correction left at fine 10 and 117 (ps) | −13.25, −17.53 | 1.91, 5.43 |

With the buffer on `vdd`, the deterministic jitter at `clk_out` rose to 49 ps at N = 10 while the ring's own edges stayed clean: over the same 40 read cycles the replica's output `own` read 7.5 ps and −75 dBc, and `clk_out`'s edges, averaged by their place in the reference cycle, lay 24 ps late on the second edge after the reference and 19 ps early on the fourth. The buffer's delay follows the ringing of `vdd` after each of the logic's edges. The correction left at fine 10 and 117 also moved, to −13 and −18 ps, and came back to −2.25 and 3.54 ps once the buffer left `vdd`, which points to the buffer's input load on `ph2` changing with its supply. On `vdd_ring` the buffer adds about 0.9 mV to the ring rail's ripple, and at N = 8 the jitter fell from 47.05 to 3.49 ps.
