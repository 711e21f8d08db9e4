# ------------------------------------------------------------------------------
# post_cts.tcl : timing repair once the clock tree is built
# ------------------------------------------------------------------------------

# Port delays count from the mean clock arrival at the registers, which only
# exists once the tree is built, so the SDC is read again before repair.
set ::clock_tree_built 1
source $::env(TRIM_SDC)

# Repair
estimate_parasitics -placement
repair_timing_helper

# Legalise
source [file join [file dirname [info script]] tie_padding.tcl]
detailed_placement
check_placement -verbose
estimate_parasitics -placement
