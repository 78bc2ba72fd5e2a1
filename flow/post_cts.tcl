# ==============================================================================
# post_cts.tcl  --  timing repair with the clock tree built
# ==============================================================================

# SDC_FILE is cleared before this stage, so the SDC comes by its own name.
set ::clock_tree_built 1
source $::env(PAPWIN_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
