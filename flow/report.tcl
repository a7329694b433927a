proc finite {value what} {
    if {![string is double -strict $value] || abs($value) > 1e6} {
        error "no finite $what slack ($value): nothing is constrained"
    }
    return $value
}

if {[catch {
    set results $::env(RHOSA_RESULTS)
    read_liberty $::env(RHOSA_LIBERTY)
    read_db [file join $results 6_final.odb]
    read_sdc [file join $results 6_final.sdc]
    read_spef [file join $results 6_final.spef]
    set_propagated_clock [all_clocks]

    # The routed SDC carries the derate already; it is set again so that the
    # figures never depend on what write_sdc kept.
    set_timing_derate -early 0.95
    set_timing_derate -late 1.05

    set setup [finite [worst_slack -max] setup]
    set hold [finite [worst_slack -min] hold]
    set antennas [check_antennas -report_file $::env(RHOSA_ANTENNAS)]
    if {![string is integer -strict $antennas]} {
        error "check_antennas gave '$antennas'"
    }

    report_checks -path_delay max -group_path_count 5 > $::env(RHOSA_TIMING)
    report_checks -path_delay min -group_path_count 5 >> $::env(RHOSA_TIMING)
} message]} {
    puts stderr "report: $message"
    exit 1
}

puts "report setup_slack_ns $setup"
puts "report hold_slack_ns $hold"
puts "report antenna_violations $antennas"
exit 0
