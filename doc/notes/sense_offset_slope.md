# Sense offset with injection on

With the replica trimmed at injection off, the injection bench's bisection found the sense flop flipping where injection still retarded the ring. The cause is the shape of ph0's fall, not its timing alone. At the flip point of the first buffers, ph0 crossed 0.6 V 8.8 ps later than in the free run, the ring's later edges settled 5.5 ps late, and the buffered `inj` fell only 0.3 ps late, because the small first inverter took about 150 ps to switch and averaged the whole reshaped fall.

Four sense chains were run at tt_1v20_25c, coarse 9 and fine 80, trimmed at the same codes, each a scratch run of the injection bench's bisection (six steps, brackets under 1 ps).

| Sense chain | Correction at the decision point |
|---|---|
| two inverters, 0.64/0.42 µm then 1.6/1.0 µm | 6.0 ps |
| copies of stage 1 on ph0 and on the replica, compared at their outputs | above 8 ps |
| two inverters, 2.5 times the first | 4.3 ps |
| two inverters, 5 times the first (3.2/2.0 µm then 6.4/4.0 µm) | 2.4 ps |

The last one is built. It still misses the ±1 ps row, and `sense_offset` stays on the pending list with 2.4 ps at tt. A sharper comparison loads ph0 and the replica further and slows the ring, so the next step is a comparator whose threshold follows stage 1's, rather than a wider inverter.
