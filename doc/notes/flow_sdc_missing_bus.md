# OpenSTA stops on a bus port that the netlist lacks

A run of `signoff sim signoff/ascilo.toml flow` on commit 850f304 routed with no violation, and
then its timing step stopped with `Error: stoi` and no other message, so the bench printed no
figure. The constraints had been given `range[*]` for the new range output while the flow ran,
after the flow had read them, so the routed netlist had no `range` port when the bench's own
OpenSTA read them again.

OpenSTA 3.1.0 answers `get_ports {NAME[*]}` for a bus that the netlist lacks with `Error: stoi`
in place of a message about a missing port (checked on a small netlist with and without the
bus). A constraint that names a
bus must therefore change together with the RTL that makes the port, and the flow must not run
while either changes.

The bench's timing and power steps were run again on that run's routed database with the
constraints of commit 850f304 (`bench/flow.py`'s own scripts, no new flow run): 0 routing
violations, 0.0616 ns of setup slack at the slow Liberty, 0.0996 ns of hold slack at the fast
Liberty, 4.5701 mW.
