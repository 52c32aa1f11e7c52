# Sense flop decided away from injection's stable point

With `own` taken from ph2 through two inverters, the injection bench at tt_1v20_25c put the stable point of the phase-transfer map where own rises 153 ps after edge (see the note on the injection lock offset). The sense flop balances its signs where own and edge rise together, so the tracker would have held the ring 150 ps from the point that injection leaves alone, and each injection would have pulled the phase back by about 55 ps.

The offset comes from the reference branch being the weaker, slower driver of ph0, so ph2 must rise later than edge for the two branches to balance. It scales with the stage delay, so `own` is now taken one stage earlier, from ph1 through an odd number of inverters. With three inverters the injection bench gave an offset of -51 ps (own early), so two more small inverters were added to move own's edge about 50 ps later.
