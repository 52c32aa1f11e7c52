# Window formed on the falling reference edge

When the window was first split into two halves, the midpoint between them was taken after two inverters behind the first rppd and MIM node, which made it the inverse of the delayed reference. The window gate then saw its two inputs both true only after the reference fell, and a scratch transient at tt_1v20_25c showed a window of about 4.5 ns starting on the falling edge, with the edge rising 4.8 ns after the window.

The midpoint is now a single inverter behind the rc node, so it has the reference's polarity. The edge driver and the second half take it from there.
