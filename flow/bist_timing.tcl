# ----------------------------------------------------------------------------
# bist_timing.tcl  setup and hold of the routed BIST per corner
# ----------------------------------------------------------------------------

# Environment
foreach name {BIST_ODB BIST_SPEF BIST_SDC BIST_SLOW_LIB BIST_FAST_LIB BIST_REPORTS} {
    if {![info exists ::env($name)]} {
        puts "bist_timing: $name is not set"
        exit 1
    }
}

# Routed design, corners and parasitics
read_db $::env(BIST_ODB)
define_corners slow fast
read_liberty -corner slow $::env(BIST_SLOW_LIB)
read_liberty -corner fast $::env(BIST_FAST_LIB)
read_sdc $::env(BIST_SDC)
read_spef $::env(BIST_SPEF)
set_propagated_clock [all_clocks]

# Five worst paths per group
foreach corner {slow fast} {
    foreach {check delay} {setup max hold min} {
        set report $::env(BIST_REPORTS)/bist_${check}_${corner}.rpt
        report_checks -path_delay $delay -corner $corner -group_path_count 5 \
            -format full_clock_expanded -digits 3 > $report
    }
}
report_check_types -violators > $::env(BIST_REPORTS)/bist_violators.rpt
exit 0
