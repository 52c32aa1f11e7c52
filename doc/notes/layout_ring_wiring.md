# Ring nodes loaded by the core's wiring

The first drawing that matched its schematic put 161 fF of wiring on ph0, 74 fF on ph1, 147 fF on ph2 and 157 fF on the replica's node, against 4 fF estimated for each in the schematic, and in the first 2 ns of a run at the highest code at tt_1v20_25c ph1 rose once and not again, so the ring ran below 0.7 GHz against 1.6 GHz in its schematic. Three things in the drawing caused most of it. Every port's trunk ran to the top edge of the core for its label, so the trunks of ph0, ph1 and ph2 ran side by side over 270 µm and each pair coupled by 16 to 22 fF. The MIM capacitor on nbias stood in the row of trim units, which made every riser in that row 21 µm long, and ph0 and the replica's node had eight gate risers there. The risers of a device stood 0.6 µm apart, so a gate riser on a ring node ran beside its own source riser all the way to the channel.

Labels now sit at the top track of each port, the four ring nodes have the trunks next to the rows with 1.5 µm clear on both sides and the lowest tracks of each channel with the same room, their tracks are 0.2 µm wide, and risers of a device on a ring node stand 1.2 µm apart. The MIM capacitor moved to a resistor row, the trim units on ph0 and on the replica's node have a row each next to the ring, and each sense buffer's first stage sits beside its own stage. The wiring is now 37 fF on ph0, 12 fF on ph1, 58 fF on ph2 and 59 fF on the replica's node, and the core reaches 1.035 GHz at the highest code at ss_1v14_125c, 0.79 of its schematic. ph2 keeps the most, since it reaches the 127 units of the fine bank in a row of their own.

The replica's node carries 22 fF more wiring than ph0, which its trim has to take up in the whole IP.
