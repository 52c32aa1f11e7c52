# Tracker and modulator

## Loop

The tracker in `ascilo_tracker` integrates the sense flop's sign into a 15-bit code with 7 integer and 8 fractional bits, and a first-order sigma-delta modulator turns it into the 7-bit fine code once per reference cycle. A sign of early = 1 (ring ahead) moves the code down. One LSB of fine code is 0.074 % of the period, which is 7.4 ps of drift per reference cycle at N = 10 (and at N = 8).

The first tracker sampled the sense flop on the falling edge of ref_clk. Since the replica sense, the flop holds each decision from the injected fall until the next arming, which can come later than half a reference period at 800 MHz and the slow corner, so `early` and `hit` are sampled on the rising edge, where the previous cycle's decision is stable. A decision at injection k changes the code at edge k + 1, which moves the phase error seen at injection k + 2. The cycle model in the logic test has the same latency.

## Increments and gear

| Parameter | Value | Drift per cycle at N = 10 |
|---|---|---|
| STEP_SETTLE | 128/256 LSB, halved at every sign change | 3.7 ps |
| STEP_TRACK | 2/256 LSB, after six halvings | 0.06 ps |
| PROP_SETTLE | 64/256 LSB against the sign, while settling | 1.85 ps |

The gear restarts whenever tracking is enabled or a preset is loaded. With only 1/256 LSB per sign, a start 3 LSB off would need 768 cycles, so the settle gear is needed. The proportional kick damps the settle gear (see the note on the settle gear).

The modulator's residue leaks by 11/16 per cycle, close to 1 − beta at the designed beta of 0.3, so the phase error follows the residue and stays within about one LSB of drift (see the note on the modulator's swing).

## Results of the cycle model

Logic test, tests/cases/tracker_tb.sv: starts 3 LSB above and below the needed code with ±100 ps of phase error, needed codes 63.4, 40.77, 90.05, 52.01 and 75.5, no noise. Settling is the cycle after which the phase error stays inside ±10 ps, and the swing is taken over the last 100 of 300 cycles.

| beta | Worst settling (cycles) | Worst swing (ps peak to peak) |
|---|---|---|
| 0.25 | 32 | 7.40 |
| 0.45 | 19 | 7.40 |

A longer run of the same test (1000 cycles kept, beta 0.25, 0.3, 0.35 and 0.45, three more needed codes) gave at most 7.57 ps. With 1.5 ps rms of decision noise the swing was 8.95 ps at beta 0.25. With 3 ps for the injected cycle the swing stays inside the 12 ps budget. With the sign swapped the code runs to 0 or 127 and raises the saturation flag.

## Offset of the sense flop

A static offset δ of the sense flop's decision point cannot be told apart by the tracker. The loop then holds the mean phase error at δ rather than zero, so the ring drifts by beta × δ every reference cycle and injection takes it back once per cycle. That correction is deterministic jitter and a reference spur (3 ps for δ = 10 ps at beta = 0.3), and it has to be budgeted with the sense flop, since no tracker gain removes it.

## Co-simulation

`bench/loop_logic.sv` wraps the tracker and the fraction decoder for d_cosim with one input vector (ref_clk, early, hit, rst_n, enable, js[4:0]) and one output vector (coarse[4:0], fine[6:0], fx[1:0], settling, saturated). The lines below are the first wrapper's, before the replica sense and the fraction, and `bench/loop.py` holds the present ones. Each run sets its presets through plusargs in `sim_args`, without a rebuild. The preset drives the code lines from time 0, and the tracker holds it until enable rises. Build the image with `bench/build_logic.sh`. The loop bench clocks it from the reference receiver's output through adc_bridge and brings the codes out through dac_bridge into kit buffers.

The lines that work with ngspice 45 and Icarus Verilog 13 are these. d_cosim maps the first node of each list to the most significant bit, and its `delay` and the bridges' delays default to 1 ns, so all are set.

```
abridge_in [ref_clk early reset_source enable_source] [ref_clk_d early_d rst_n_d enable_d] to_logic
.model to_logic adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
alogic [ref_clk_d early_d rst_n_d enable_d]
+ [c4_d c3_d c2_d c1_d c0_d f6_d f5_d f4_d f3_d f2_d f1_d f0_d settling_d saturated_d] loop_logic
.model loop_logic d_cosim simulation="ivlng" sim_args=["loop_logic.vvp" "+coarse=21" "+fine=60"] delay=10p
.model to_analog dac_bridge out_low=0 out_high=1.2 out_undef=0.6 input_load=1f t_rise=50p t_fall=50p
```

The image path in `sim_args` is taken as given, so the loop bench passes an absolute one. A smoke deck of this wrapper, run once with the first tracker, started its code at 60, moved it to 47 while early was high and to 52 while it was low, and held it at 51 and 52 while early alternated. That deck named the kit by its path on one machine and was removed.
