# Unconstrained Johnson state inputs

The first constraints bounded the path from the asynchronous `js` ports to their first flops by `set_max_delay` alone. OpenSTA starts no path at a port without an input delay, so the bound was ignored and `check_setup` listed the five `js_meta` flops as unconstrained endpoints, which the worst slack left out.

Fix: the `js` ports get an input delay of 0 on the reference clock, under the same 0.5 ns bound with `-ignore_clock_latency` and no hold check. The flow bench now refuses a timing or power session that printed any warning, so an unconstrained endpoint fails the bench.
