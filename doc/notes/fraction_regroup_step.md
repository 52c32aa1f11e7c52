# A regrouping of the two windows reads two fraction steps for one period

## What failed

Over every phase of `div` against the reference edge, the code applied over a reference period in which the windows' lengths change can differ from the tracker's by two fraction steps where k moves between 6 and 7 or between 15 and 16 at N = 10, and between 4 and 5 or between 11 and 12 at N = 8. Carries, and every other step of one, stay within one.

## Cause

The lengths change at the boundary into state 0, and a reference period that straddles it runs the old windows from the reference edge's state to N − 1 and the new ones from 0 up to that state. No window may begin or end at the boundaries into states 0, 1 and 2, so unit 1's window either covers all three or none, and at the steps above it takes or leaves all three at once while unit 0 gives or takes the difference after state 3. A period whose reference edge falls in states 3 to 5 then counts the three cycles of unit 1 without the cycles of unit 0 that offset them. A search over every choice of lengths that the rule leaves, for each k, found none whose steps all stay within one.

## Fix

None in this change: the rule that keeps the windows free of runt pulses forces it with the windows starting at states 3 and N/2 + 3. It costs 0.73 ps of drift (0.91 ps at N = 8) for one period at those values of k. Other window starts or guard states were not tried.

## Runs

A model of the windows' unit-cycles per state over every k, step and reference state, written for this check and run once (`python3`, not committed), and the carry case's own figures in the logic bench.
