# Preset search read the ring before its bias had settled

In the second closed-loop run at tt_1v20_25c the search picked coarse 5, fine 91 from 10 ns open-loop runs, but in the closed loop the ring ran 1.5 % slow at that code and slipped a cycle every few reference periods. The open-loop runs had been measured from 3 ns, when the ring had only just started and its first period was 5 % short, and a 150 ns open-loop run at the same code showed the period still moving by 0.3 % until about 15 ns.

Fix: the search measures from 6 ns over a 14 ns run, after the ring's start-up.
