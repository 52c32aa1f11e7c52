# Loop at 800 MHz over 40 cycles in lock

The sign-off run reads the loop at N = 8 over 20 cycles in lock, since the rows gate at N = 10
and the core-minute budget has no room for more. `make window-n8` runs the loop bench at
tt_1v20_25c and N = 8 with `ASCILO_READ_CYCLES=40`, the same preparation and zero-drift start as
the sign-off run, and prints the figures of the 40 cycles from the run's log, because the exit
status of `signoff sim` also counts the pending rows.

| Run | Divider | Read cycles | Deterministic jitter (ps) | Spur (dBc) | Held-code error (LSB) | Power (mW) |
|---|---|---|---|---|---|---|
| sim 9f0f873 | first-node `js0` and `js2` | 40 | 7.67 | -64.44 | not read | 1.751 |
| sim 60ec35b | every output from a z node | 40 | 2.13 | -65.13 | 0.0021 | 1.756 |
| loop bench on 60ec35b, as the sign-off run | every output from a z node | 20 | 2.18 | -63.78 | 0.0021 | 1.755 |

Both 40-cycle runs held lock with every cycle counted N and hit. On the first divider, unit 0 of
the fraction ran half a ring cycle short whenever it was on, so with k = 9 and 10 the ring drifted
by half a fraction step a period more than the tracker asked for, and the code walked through the
longer read (`doc/notes/fraction_or_windows.md`). With every Johnson output taken from a z node the
40-cycle figure agrees with the 20-cycle one within 0.1 ps. The 40-cycle run took 697 s of one core
against 574 s for the sign-off run's 20 cycles.
