# Run in lock started from the cycle plant's code read a ramp

## What failed

In CI 14eef1d the loop bench read 7.32, 5.51 and 2.58 ps of deterministic jitter at 1.0 GHz over
20 read cycles, but those cycles started from the cycle plant's settled code, 0.3 to 0.45 LSB from
where the transistors settle. The tracking gear moves 1/128 LSB a hit, so the 20 cycles were a
ramp of one sign that ended before the fraction's first carry; over 60 cycles the same runs read
14.55, 6.60 and 5.50 ps (design review, findings 29 and 33).

## Cause

The plant's band was the line measured at the trim's mid-scale, from a free run started at the
preset search's state. At ss_1v14_125c, N = 8, that run's periods still rose from 1250.4 to
1253.7 ps over its 12 periods, with a kick of 44 ps at the reference edge, so its line read a
fine step of 0.0404 % where a run from the calibration's settled state at the calibrated trim
reads 0.0496 %. The trim itself moves the ring by about 0.003 % a code. The plant's code then
sits where that line puts the sense's flip, not where the transistors' ring runs at N times the
reference.

## Fix

- The loop bench measures the band's line at the closed run's step and the calibrated trim, from
  the calibration's own state: one free run at the operating code and one 8 codes away, 16 ns
  long with the first 8 ns skipped, since after a code change the period still moves by about
  0.1 ps a period at 4 ns.
- The run in lock starts at the zero-drift code, the load at which that line gives N × 100 MHz,
  with the tracker's integrated register at that code (its sub-LSB bits included), the integer
  code and fraction split with k within N / 2 of mid-range, and the tracking gear's registers
  from the settling run. A start run at that integer code with one fraction unit on gives the
  state; its frequency checks the line (`zero_drift_code_check`, within 0.05 LSB at every run).
  The reference starts so that the first injected fall sits where the steady run at the
  calibrated trim holds it, with the ring at N times the reference.
- The settling run on the cycle plant still runs and is printed beside the zero-drift code; its
  final state gives only the gear's registers.
- At N = 10 the figures are read over 40 cycles in lock, at N = 8 over 20. At tt_1v20_25c and
  N = 10 the wrapper's `+carry_at` writes the same effective code in the tracker's other split at
  the edge that starts read cycle 20, and the bench reads the cycle at which the bank's integer
  bits changed on the transistors and fails if none did.

## Figures

Sims 7eeb181: `signoff sim signoff/ascilo.toml loop --corner NAME --at ndiv=N` on the tree of
7eeb181 (the logic branch merged), four at once on 8 cores shared with other work. Every run is
held; at tt_1v20_25c and N = 10 the whole acquisition also locked (settled at cycle 50 of 75).

| Point | Zero-drift code | Plant's code | Code over the read cycles, mean | Early share | Deterministic jitter (ps) | Spur (dBc) | Read cycles |
|---|---|---|---|---|---|---|---|
| tt_1v20_25c, N = 10 | 88.012 | 88.085 | 88.044 | 0.47 | 5.57 | -64.26 | 40 |
| ss_1v14_125c, N = 10 | 57.926 | 57.995 | 58.055 | 0.33 | 9.64 | -62.00 | 40 |
| ff_1v26_m40c, N = 10 | 97.700 | 97.715 | 97.738 | 0.50 | 2.28 | -61.00 | 40 |
| tt_1v20_25c, N = 8 | 99.227 | 99.281 | 99.073 | 1.00 | 2.85 | -59.21 | 20 |
| ss_1v14_125c, N = 8 | 77.004 | 77.169 | 76.902 | 1.00 | 2.70 | -69.94 | 20 |
| ff_1v26_m40c, N = 8 | 105.305 | 105.638 | 105.185 | 1.00 | 4.54 | -53.40 | 20 |

The carry at tt_1v20_25c changed the bank's integer in read cycle 22 (carry from fine 88,
fraction 0 to fine 87, fraction 10) and left 18 read cycles after it.

## What stays open

- At N = 8 every run reads early on all 20 cycles from the zero-drift code: the sense is not at
  its flip there. The calibration's steady runs, 4 to 6 injected cycles at 50 steps, end with the
  race still moving by 0.2 to 0.4 ps a cycle (ss_1v14_125c, N = 8: the search's runs at trims 25
  and 26 read -0.47 to 0.46 ps and -0.97 to -0.15 ps over their four cycles), and the same codes
  and trim from another saved state read -0.59 ps at 50 steps against 0.36 ps in the search. So
  the trim is set on a transient, about 1 ps of race off the steady flip.
- After the carry the code applied on the transistors falls short of the logic's at some
  fractions: 88.048 LSB over five read cycles where the logic applied 88.1 (fine 87 with k = 11),
  and 87.551 for 87.6 in the 200-step run, about half a unit-cycle short.
