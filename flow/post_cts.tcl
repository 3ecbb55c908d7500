# SDC_FILE is no longer set at this stage, so the constraints come in by their own name.
set ::clock_tree_built 1
source $::env(FIGSLOPE_SDC)
repair_timing_helper
detailed_placement
