# Sense from a replica of the injection stage

The first loop compared the ring's edge, taken from ph1 through a delay-matched buffer, with the injection edge. Injection's stable point moved with the window, the branch strengths and the stage delay, and the decision sat 16, 82 and -185 ps from it at tt, ss and ff, so the tracker held the ring against injection on every cycle.

The sense now compares ph0 with a replica of the injection stage. The replica is the ring branch and the reference branch of stage 0 with its window gates held off, fed by ph2 on the same biases. Its load is a copy of stage 1 (starved, with stage 2's input on its output) and of the divider's clock input, so ph0 and the replica fall together whenever injection does nothing. `inj` and `own` leave through identical two-inverter buffers.

Three things were found on the way, all in scratch runs of the loop bench's open-loop deck at tt_1v20_25c.

- The first trim had one small driver a bit. The channel charge of the wide bits flowed through that driver, so a switched unit weighed about a third of a unit tied to ground and the steps were far from binary (0.37 ps a step against 1 ps for a fixed unit). Each unit now has its own driver, as in the fine bank, and ph0 carries the trim's equivalent at code 16 through the same drivers. A step was then 0.71 ps and the range 22 ps; with the final sense buffers and the fine bank on ph2 they are 0.55 ps and 17 ps at 1 GHz at tt_1v20_25c.
- With equal trim loads the replica still fell 5.8 ps early at 1 GHz, from ph0's divider input and wiring. Fixed units on the replica (seven in the final ring) bring it near zero at trim 16.
- While the fine bank sat on ph1 and ph2, the fine code moved the offset by about 0.015 ps a code (-4.5 ps at fine 20 and -5.8 ps at fine 106, coarse 9), through stage 1's Miller coupling from ph1, whose load the bank changed. With the bank on ph2 alone, which feeds ph0's ring branch and the replica alike, the offset is -2.2 ps at fine 20 and -1.9 ps at fine 111 with five fixed units, and the replica's copy of stage 1 carries only stage 2's input and a wire estimate.

The five-bit trim and its equivalent at code 16 on ph0 were later replaced by a six-bit trim with a copy of its units on ph0 held at code 28, and the divider's clock by a buffer inside the ring with a dummy on the replica (`doc/notes/ring_trim_six_bits.md`).
