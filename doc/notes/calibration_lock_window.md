# Lock inside a window that overlapped the calibration

The first build of the calibration declared lock at the end of the first count window in which
the lock tests held, and the trim search's last 60 cycles lay inside that window. The calibration
cases of the logic bench require the lock window to lie wholly after the calibration, and two of
them failed: `calibration_n10_plus14ps` locked 60 cycles and `calibration_n8_plus0ps` 56 cycles
after the calibration ended (one run of the cases through `bench/logic.py`'s case list, before
the fix).

During the trim search the code is held and the trim moves the sense's zero, so the signs and the
code of those cycles say nothing about tracking around the calibrated point.

Fix: the lock detector clears the window's hit test on every cycle of a calibration, so a window
that overlaps it never locks. Every cold start then locks at the end of the first window after
the calibration, and the calibration cases pass. The lock time grows by less than one window;
on the corner plants the lock cycles did not change, since the windows fell the same way.
