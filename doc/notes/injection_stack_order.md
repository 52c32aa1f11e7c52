# Reference branch stack order

The first ring had the edge devices of the reference branch next to the injection stage's output and the window devices below them. With the window closed, every transition of `edge` connected one of the stack's inner nodes to ph0, so the ring's load changed with the level of `edge`. In an open-loop run of the whole IP at tt_1v20_25c (coarse 11, fine 0, injection disabled) the period alternated between two values 3.5 % apart, switching at the reference edges, which would have appeared as about 90 ps of deterministic jitter once locked.

The window devices now sit next to ph0 and the edge devices inside them. With the window closed, ph0 sees only the fixed junction of the off window device, whatever `edge` does.
