# Injection map read on the wrong crossing or from two points

## What failed

In the sign-off run the injection bench read β = 0.066 at ff_1v26_m40c with N = 8 and β = 0.1145 at tt_1v20_25c with N = 8, although both maps fall at 0.3 to 0.45 through the stable point near the window's close. Its hold figures came from points where the sense flop missed, for example 56 ps at ss_1v14_125c with N = 10 from a point 480 ps before the edge.

## Cause

The bench took the first falling crossing in offset order. At 800 MHz the window's pull-up reaches the ring's previous fall, and the map gains a second, weak falling crossing about 270 ps before the edge, which comes first. At tt with N = 8 the seven dense points lay 67 ps apart and one of them fell 1 ps from a coarse point, so only those two lay within the 60 ps fit span and their noise set the slope. The hold was the largest shift anywhere in the period, on either branch.

## Fix

The stable point is now the falling crossing nearest the window's close, which the bench reads from `win` in every injected run. The locking branch runs out from that crossing while the shift keeps rising to the left and falling to the right, within 2 ps of ripple. Beta is fitted to the branch's points within 50 ps of the crossing, and a fit with fewer than three points fails. Seven coarse points cover a ring period, three dense points sit 35 ps apart around the crossing, and a dense point that would lie within 8 ps of one already taken is dropped. Where the branch's largest retard or advance has a neighbour with at least 60 % of its shift, one more point halfway between them looks for a larger correction, because the retard peak at 800 MHz is narrower than the coarse spacing. The hold is the smaller of the branch's largest retard and largest advance, since a drift in either direction must be held, and both are printed with every map point and its part (off the branch, branch, fit).

## Limits

A map point at 50 steps a ring period is good to about 1 ps. At ff_1v26_m40c with N = 8 one injection at 50 steps read an offset of 263.25 ps and a step of −9.28 ps, and at 100 steps 265.59 ps and −10.94 ps, about 0.9 ps apart at equal offset. Beta from three or four points within 50 ps therefore moves by a few hundredths with the points' placement.
