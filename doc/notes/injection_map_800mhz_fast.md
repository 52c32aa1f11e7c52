# Injection map at 800 MHz and the fast corner

The injection bench at ff_1v26_m40c with N = 8 (signoff sim on commit 89c5304's design, coarse 3, fine 79, trim 2) found its stable point 266 ps before the edge with a slope of only 0.066, and the map was not monotonic over ±200 ps. At 800 MHz the ring's period is 1.25 ns, so the 378 ps window and the pull-up before the edge reach a second falling flank, and the map gains a second falling crossing. The bench takes the first falling crossing it meets, which is that one. The bisection of the sense offset at fine 10 then found no flip within 120 ps and the run ended, so none of the corner's rows was measured.

At ss_1v14_125c with N = 10 the same bench gave β = 0.305, a hold of 56 ps and one stable point at 222 ps after the edge. The bench now takes the falling crossing nearest the window's close and fits β on that crossing's branch only (see the note on the map's locking branch), and at ff_1v26_m40c with N = 8 it reads β = 0.32, and its coarse points show one falling crossing. The window's width and placement still do not follow the period at N = 8, so the weak crossing may still lie between those points.
