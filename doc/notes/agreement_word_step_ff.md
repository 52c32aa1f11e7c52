# Agreement on the control-word step at ff_1v26_m40c

With the range select, the window set per N and the supply networks in, the agreement bench read
33.08 % on the control-word step at ff_1v26_m40c against its 20 % row (CI ebdfed9), where CI
23d9ec9 had read 3.64 %. The reference phase step read 16.84 %, still inside its row.

## What was seen

The bench starts the step at a code whose bit 1 is clear, a code below the one its settled runs
aim at, and moves it 2 LSB through bit 1. At tt_1v20_25c and ss_1v14_125c the start code drifted
3.54 and 2.92 ps a period and the moved code 15.41 and 12.17 ps. At ff_1v26_m40c the settled
runs' aim was two codes high: the start drifted 13.68 ps a period and the moved code 27.45 ps,
against a hold of 32.7 ps on that side of the map.

## First change

The bench now aims its codes once more from the two free runs' own drifts when the start lies
more than a code and a half from the ring's zero drift, which leaves tt_1v20_25c and
ss_1v14_125c as they were. At ff_1v26_m40c it took coarse 9 and fine 48 in place of 49, with
drifts of 5.84 and 20.56 ps a period, and read 26.84 % on the word step and 9.02 % on the phase
step (`signoff sim signoff/ascilo.toml agreement --corner ff_1v26_m40c`, sim 62687d7).

## Now

In CI a251e4b the word step at ff_1v26_m40c reads 8.23 % and the phase step 6.72 %, both met.
That run differs from sim 62687d7 in the divider's clock buffer and its dummy on the replica,
whose first stages are three times the minimum, which adds equal load to ph0 and the replica.
The map at ff_1v26_m40c and N = 10 in that run has no dip near zero in its retard lobe (its
least value there is +4.14 ps). The cause of the earlier miss was not isolated, so no bench
guards against its return other than the row itself.
