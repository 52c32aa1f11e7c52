# Injection edge drifted out of the window's middle

The first injection pulse cell timed the end of the window with an rppd and MIM delay, but timed the edge with a chain of small inverters loaded by MIM capacitors. The two delays do not follow each other over process, supply and temperature. In a scratch transient of the cell with the bench's loads, the edge sat at 0.55 of the window at tt_1v20_25c (194 ps of 353 ps), at 0.73 at ss_1v14_125c (320 ps of 441 ps) and at 0.45 at ff_1v26_m40c (122 ps of 271 ps). At the slow corner the edge came close to the window's end, which would make the injection map lopsided.

The cause is that a gate delay into a fixed capacitor moves about twice as much over corners as a resistor-dominated delay. The window is now two equal rppd and MIM halves in series, and the edge is taken between them, so both move together. After the change the pulse bench (`signoff sim signoff/ascilo.toml pulse`) puts the edge at 0.48, 0.46 and 0.50 of the window at tt_1v20_25c, ss_1v14_125c and ff_1v26_m40c.
