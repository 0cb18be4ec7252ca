# timing repair on the built tree
# The flow has unset SDC_FILE by this step, so the constraints come from SEQUENCER_SDC.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
