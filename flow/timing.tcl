foreach name {TIMING_ODB TIMING_SPEF TIMING_SDC TIMING_SLOW_LIB TIMING_FAST_LIB} {
    if {![info exists ::env($name)] || ![file exists $::env($name)]} {
        puts "timing: $name does not name a file"
        exit 1
    }
}

# DESIGN AND CORNERS
define_corners slow fast
read_liberty -corner slow $::env(TIMING_SLOW_LIB)
read_liberty -corner fast $::env(TIMING_FAST_LIB)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

# WORST SLACK OF BOTH CORNERS
set setup {}
set hold {}
foreach corner {slow fast} {
    lappend setup [sta::worst_slack -corner $corner -max]
    lappend hold [sta::worst_slack -corner $corner -min]
    report_checks -corner $corner -path_delay min_max
}
set setup [tcl::mathfunc::min {*}$setup]
set hold [tcl::mathfunc::min {*}$hold]

# A design with no timed path reports an infinite slack, which must not pass.
foreach slack [list $setup $hold] {
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        puts "timing: no timed path"
        exit 1
    }
}
puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
