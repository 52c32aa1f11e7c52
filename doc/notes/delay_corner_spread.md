# Delay line range spread over corners

The first delay line loaded two small inverters directly with the binary MIM banks. Its range was 611 ps at tt_1v20_25c but 384 ps at ff_1v26_m40c, and at ss_1v14_125c the delay at codes 30 and 31 ran past the scratch bench's time window (about 1.25 ns of range), a spread of about 2.6 to 1 between the corners. Both steps and range followed the inverters' drive current, which changes much more with process, supply and temperature than a resistor does.

Each loaded node is now fed through an rppd of about 4.5 kΩ from a driver whose on-resistance is well below it. The delay per unit capacitance is then set mostly by the rppd and the MIM, each within about 10 % over corners. The delay bench (`signoff sim signoff/ascilo.toml delay`) now gives a range of 470 ps at ff_1v26_m40c and 809 ps at ss_1v14_125c around 620 ps at tt_1v20_25c, a spread of 1.7 to 1, and the line stays monotonic at all three corners.
