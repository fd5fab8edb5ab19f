# Timing repair on the built tree

# Read the constraints again with the tree in place, so that the port delays
# count from the propagated clock. SDC_FILE is unset at this stage.
set ::clock_tree_built 1
read_sdc $::env(LNA_SEQ_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
