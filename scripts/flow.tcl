set root [file dirname [file dirname [file normalize [info script]]]]
set work [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build flow]}]
set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
set threads 2

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc tail {path {count 30}} {
    if {[catch {open $path} channel]} { return "" }
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    return [join [lrange $lines end-[expr {$count - 1}] end] \n]
}

proc orfs {args} {
    global flow_home root work threads
    exec make -s -C $flow_home DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work NUM_CORES=$threads {*}$args
}

# RUN FOLDER
file mkdir $work
set paths {}
foreach name {RESULTS_DIR REPORTS_DIR LOG_DIR OBJECTS_DIR SLOW_LIB_FILES FAST_LIB_FILES} {
    if {[catch {orfs print-$name} output] || ![regexp -line "^$name: (\\S+)\\s*$" $output -> value]} {
        fail "the flow's Makefile does not give $name: $output"
    }
    dict set paths $name $value
}

# Every run starts from synthesis, so no figure comes from an older layout.
foreach name {RESULTS_DIR REPORTS_DIR LOG_DIR OBJECTS_DIR} {
    file delete -force [dict get $paths $name]
}

# FLOW
set start [clock seconds]
set flow_log [file join $work flow.log]
if {[catch {orfs finish >& $flow_log}]} {
    fail "the flow stopped; end of $flow_log:\n[tail $flow_log]"
}
set results [dict get $paths RESULTS_DIR]
foreach name {6_final.odb 6_final.sdc 6_final.spef} {
    if {![file exists [file join $results $name]]} {
        fail "the flow wrote no $name"
    }
}

# ROUTE VIOLATIONS
# The router's own last count and its report must agree.
set route_log [file join [dict get $paths LOG_DIR] 5_2_route.log]
set drc_report [file join [dict get $paths REPORTS_DIR] 5_route_drc.rpt]
if {[catch {open $route_log} channel]} {
    fail "no detailed-route log $route_log"
}
set counts [regexp -all -inline {Number of violations = (\d+)} [read $channel]]
close $channel
if {![llength $counts]} {
    fail "the detailed-route log gives no violation count"
}
set drc [lindex $counts end]
if {[catch {open $drc_report} channel]} {
    fail "no detailed-route DRC report $drc_report"
}
set listed [regexp -all {violation type:} [read $channel]]
close $channel
if {$listed != $drc} {
    fail "the router counted $drc violations but its report lists $listed"
}

# TIMING AT EACH CORNER
set setup {}
set hold {}
set antennas {}
foreach corner {slow fast} {
    set env(RHOSA_LIBERTY) [dict get $paths [string toupper $corner]_LIB_FILES]
    set env(RHOSA_RESULTS) $results
    set env(RHOSA_TIMING) [file join $work timing_$corner.rpt]
    set env(RHOSA_ANTENNAS) [file join $work antennas_$corner.rpt]
    set report_log [file join $work report_$corner.log]
    if {[catch {exec openroad -no_init -exit -threads $threads [file join $root flow report.tcl] >& $report_log}]} {
        fail "the $corner report failed; end of $report_log:\n[tail $report_log]"
    }
    set channel [open $report_log]
    set text [read $channel]
    close $channel
    foreach {name variable} {setup_slack_ns setup hold_slack_ns hold antenna_violations antennas} {
        if {![regexp -line "^report $name (\\S+)$" $text -> value] || ![string is double -strict $value]} {
            fail "the $corner report gives no $name"
        }
        lappend $variable $value
    }
}

puts "flow: routed and timed in [expr {[clock seconds] - $start}] s"
puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold]]
puts "route_violations = [expr {$drc + [tcl::mathfunc::max {*}$antennas]}]"
