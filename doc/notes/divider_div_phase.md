# Divided clock on the wrong Johnson bit

The fraction decoder loads the bank's integer and the windows' lengths as `div` falls, which it takes to be the Johnson state entering 0, and its guard through states 0 and 1 covers that load. The logic bench's plant and the loop bench's d_cosim wrapper both make `div` from `js[N/2 - 1]`, which falls into state 0. The divider's own `div` is an inverter on z0, so it is bit 0 and falls with `js0`, as the state enters N/2 + 1.

A deck of the divider alone with a 1 GHz clock at tt_1v20_25c (scratch, on b4305ca and a1c011a) shows `div` falling 10 to 20 ps before `js0` and four ring cycles before `js4` at N = 10. In the product, where `ascilo_control` takes `div` from the divider's pin, the fraction's registers would therefore load in the middle of the windows, away from the guard, and no bench would see it, since every bench derives `div` from `js`.

Not fixed. Either the divider's `div` follows `js4` at N = 10 and `js3` at N = 8 (a select on n10), or the logic derives its clock from `js` as the benches do, and the flow's constraints follow whichever is chosen.
