# the flow has dropped SDC_FILE by now, so the path comes under a name of its own; read again
# with the tree built, the clocks are propagated and the port budgets see the tree's latency
set ::clock_tree_built 1
read_sdc $::env(ASCILO_SDC_FILE)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
