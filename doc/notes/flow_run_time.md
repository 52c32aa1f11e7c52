# Flow run time

The first run of the stock flow on `ascilo_control` took 18 min 56 s on 2 cores, over the 15 minutes that the flow bench may take. Global routing took 195 s, most of it in timing repair that chased a setup failure it could not fix (see the note on the sense input budget). Detailed routing took 727 s in four iterations, the first three of about three minutes each, with 997, 336, 307 and 0 violations. Congestion was low (23 % on Metal2), and the violations were mostly spacing and shorts on Metal2 next to cell pins.

Fix: the placement is spread out, with `PLACE_DENSITY` lowered from 0.60 to 0.50 and a padding of 2 sites in global and 1 site in detailed placement, and the sense inputs have a budget that the tracker can meet. The next run took 10 min 45 s, with detailed routing at 346 s (918, 182, 157 and 0 violations) and global routing at 89 s. With the smaller clock buffers the bench took 9 min 49 s, 11 min 36 s and 11 min 15 s in three runs under `signoff sim`, with other jobs on the machine. The router is now stopped after six iterations, so a run that does not converge ends with violations, which fail the bench, rather than running on.

Vias inside the Metal1 pins were tried on the second run's global route and stopped the router's pin access (DRT-0073 on `sg13g2_nand4_1`), so they are not used.

## After the crossing

With the crossing's 123 flops the flow bench took 13.6 minutes in CI c408a6f. The stock flow's
`finish` target also merges the GDS, writes the metrics reports and draws the final images,
none of which the bench reads. The bench now runs the flow to its final report, which writes
the database and parasitics that its timing and power scripts take, with `SKIP_REPORT_METRICS`
set and a post-report hook that ends the report before the images.

On this machine, one flow at a time under `signoff sim`, the bench took 10 min 17 s on the tree
of 2ecff2f and 7 min 55 s on the tree of d1e33f7, with the same figures (0 route violations,
0.0042 ns of setup slack, 0.0913 ns of hold slack, 4.6695 mW) and every stage's database the
same. Most of that difference is the machine's load: the clock tree, global and detailed
routing steps, which the change does not touch, ran 24 to 47 s faster each in the second run.
The change itself saves the GDS merge (2.7 s), the metrics and about 10 s of the final report.
Detailed routing, about 4.5 to 5 minutes over four iterations, sets the bench's time.

| Step | 2ecff2f (s) | d1e33f7 (s) |
|---|---|---|
| synthesis | 26 | 23 |
| floorplan | 7 | 3 |
| placement | 41 | 22 |
| clock tree synthesis | 102 | 55 |
| global route | 83 | 59 |
| detailed route | 300 | 276 |
| final report | 19.7 | 10.0 |
| GDS merge | 2.7 | not run |
