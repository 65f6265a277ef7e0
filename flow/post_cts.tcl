# Repair after the clock tree

# Budget the ports from the built tree
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

# Repair setup and hold, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
