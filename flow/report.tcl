define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}
read_db $::env(RESULTS_DIR)/6_final.odb
set block [ord::get_db_block]

# routing checks, ahead of the extraction, which splits the wires that check_drc reads
drt::check_drc -output_file $::env(REPORTS_DIR)/sahla_drc.rpt -marker_name sahla_drc
set category [$block findMarkerCategory sahla_drc]
if {$category eq "NULL"} {
    error "check_drc left no marker category"
}
set drc_errors [$category getMarkerCount]
set antenna_violations [check_antennas -verbose -report_file $::env(REPORTS_DIR)/sahla_antennas.rpt]
if {![string is integer -strict $antenna_violations]} {
    error "check_antennas gave '$antenna_violations', not a count"
}

# extraction
set spef $::env(RESULTS_DIR)/sahla_report.spef
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $spef
read_spef $spef

# the sdc counts its port budgets from the built tree, and its loads need the spef read again
set ::clock_tree_built 1
read_sdc $::env(SAHLA_SDC)
set_propagated_clock [all_clocks]
read_spef $spef

if {abs([sta::unit_scale time] - 1e-9) > 1e-15} {
    error "time unit is [sta::unit_scale time] s, not 1 ns"
}
if {![check_setup -verbose]} {
    error "timing setup is incomplete"
}

# slack at each corner
set setup {}
set hold {}
foreach corner $::env(CORNERS) {
    set corner_setup [sta::worst_slack -max -corner $corner]
    set corner_hold [sta::worst_slack -min -corner $corner]
    if {abs($corner_setup) > 1e6 || abs($corner_hold) > 1e6} {
        error "no constrained path at the $corner corner"
    }
    puts "$corner corner: setup slack $corner_setup ns, hold slack $corner_hold ns"
    report_checks -corner $corner -path_delay max -format full_clock_expanded
    report_checks -corner $corner -path_delay min -format full_clock_expanded
    lappend setup $corner_setup
    lappend hold $corner_hold
}
if {[llength $setup] != 2} {
    error "timed [llength $setup] corners, not the slow and the fast one"
}

# cells and die
set cells 0
set taps 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller]} continue
    if {[$master getType] eq "CORE_WELLTAP"} { incr taps } else { incr cells }
}
set die [$block getDieArea]
puts [format "%d cells and %d taps, die %.2f x %.2f um" $cells $taps \
    [ord::dbu_to_microns [$die dx]] [ord::dbu_to_microns [$die dy]]]

set figures [open $::env(SAHLA_FIGURES) w]
puts $figures [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
puts $figures [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold]]
puts $figures "drc_errors = $drc_errors"
puts $figures "antenna_violations = $antenna_violations"
close $figures
