# Timing repair after the clock tree

# Read the constraints again so that the port delays refer to the built tree
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
