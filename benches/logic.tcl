set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl logic_testbench.tcl]
set work [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic]}]

proc fail {message} {
    puts stderr "logic bench: $message"
    exit 1
}

# INPUTS
set designs {rtl gates}
if {[catch {logic_testbench::check_inputs $designs} message]} {
    fail $message
}

# RUNS
# The whole testbench runs on the RTL and on the synthesised netlist. Unknown
# outputs are counted apart, every other category adds to the failures.
set failures 0
set unknown 0
foreach design $designs {
    if {[catch {logic_testbench::run $design $work} output]} {
        fail $output
    }
    if {[catch {logic_testbench::counts $output} counts]} {
        fail "$design: $counts (log in [file join $work sar_logic_$design.log])"
    }
    dict for {name count} $counts {
        lassign $count checks errors
        puts "$design $name: $checks checks, $errors errors"
        if {$name eq "unknown"} {
            incr unknown $errors
        } else {
            incr failures $errors
        }
    }
    set lines [regexp -all -inline -line {^error .*$} $output]
    foreach line [lrange $lines 0 19] {
        puts stderr "$design $line"
    }
    if {[llength $lines] > 20} {
        puts stderr "$design: [llength $lines] errors in all, listed in [file join $work sar_logic_$design.log]"
    }
}

puts "failures = $failures"
puts "unknown_outputs = $unknown"
