# PORT DELAYS AFTER THE TREE
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)

# TIMING REPAIR
repair_timing_helper
detailed_placement
check_placement -verbose
