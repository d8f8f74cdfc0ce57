# Repair after the clock tree

# read the constraints again on the built tree
# SDC_FILE is unset by this step, so the path comes in as BULREF_SDC.
set ::clock_tree_built 1
source [file join [file dirname [info script]] padding.tcl]
read_sdc $::env(BULREF_SDC)

# repair both corners and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
