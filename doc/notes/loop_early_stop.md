# Closed runs stopped at their first lock

The closed loop was made to pause every five reference cycles from cycle 30 on and to end at the
first pause that found it locked, which the lock test allows once 20 cycles have followed
settling. At 1.0 GHz the runs at tt_1v20_25c and ff_1v26_m40c ended at cycle 35 and took about
30 % less time, and at 800 MHz the runs at tt_1v20_25c and ss_1v14_125c ended at cycles 50 and
55. The deterministic jitter over their last 20 cycles read 36.93, 26.65, 26.01 and 24.33 ps
(signoff sim, four runs at once under a load of about 10), against 16.84, 20.13, 21.53 and
13.89 ps over cycles 45 to 65 of the full runs in the sign-off run of 58ac7da.

Cause: right after settling, the tracker's settle gear has not yet halved its increment to its
final size, so the fine code still swings by more than it does later, and that swing is
deterministic jitter. A run cut at its first lock measures the tail of the acquisition rather
than the tracking.

Fix: the first pause is at cycle 65, so every run that locks by then reads the same cycles as
before. A run not locked at cycle 65 goes on in steps of five cycles up to cycle 80, as long as
the loop needs to settle and hold 20 cycles. The saving in run time is lost with this, and the
loop's run time stays an open item.
