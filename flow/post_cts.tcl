# the sdc is read again once the tree is built, so the port budgets count from its mean arrival
set ::clock_tree_built 1
read_sdc $::env(SAHLA_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper

source [file join [file dirname [info script]] padding.tcl]
detailed_placement
check_placement -verbose
estimate_parasitics -placement
