# Injection strength over the limit in a higher band

## What failed

The sign-off run of `.ci/run` on a clean clone of dd965a1 read β = 0.4531 at tt_1v20_25c with
N = 10, above the 0.45 row, which had read 0.429 in the release run of 674ef41. The other five
runs read 0.3018 to 0.4416.

## Cause

The two fraction units add two units of load on ph2, so the target moved within the bands, and
the injection bench's preset search, which keeps the better-centred of two bands, moved from
coarse 9 to coarse 10 at fine 59 (the loop bench stayed at coarse 9, fine 118). The reference
branch's bias follows nbias through its own mirrors, but the ring branch's drive rises faster
with the coarse code than the reference branch's, so β is highest in the upper band at tt.

## Fix

The reference branch's bias mirrors (xmbn2, xmbp3) were cut to 0.92 of the ring's, which lowers
the reference branch's current by the same share and leaves every device on ph0, the replica
and `edge` as it was, so the replica's loads still match.

## Run

The sign-off run of `.ci/run` on a clean clone of 1034760 read β of 0.398, 0.296 and 0.392 at
1.0 GHz and 0.412, 0.383 and 0.316 at 800 MHz (tt, ss, ff), all inside the row. The cut took
more than it needed to. The weaker side of the hold fell to 28.96 to 39.56 ps at five of six
runs, and the integrated jitter at tt_1v20_25c and 800 MHz rose from 5.63 to 6.07 ps, over its
6 ps row. Both rows stand in `signoff/pending`. At ff_1v26_m40c and 1.0 GHz the integrated
jitter rose from 5.47 to 5.89 ps, still inside its row. A smaller cut, about 0.96, would keep β under 0.45 with less loss, and has not
been run.
