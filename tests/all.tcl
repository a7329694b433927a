package require Tcl 8.6

set tests_directory [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# Each file runs in its own tclsh, so that a file that dies at load time is
# counted as a failure instead of being dropped from the totals.
set files [lsort [glob -nocomplain -directory $tests_directory *.test]]
if {[llength $files] == 0} {
    puts "no test files in $tests_directory"
    incr failed
}

foreach file $files {
    set name [file tail $file]
    puts $name
    set status [catch {exec [info nameofexecutable] $file {*}$argv 2>@1} output]
    puts $output

    set summary [regexp -line -inline \
        {^[^:]+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output]
    if {$status || [llength $summary] == 0} {
        puts "$name did not finish"
        incr failed
        continue
    }
    lassign $summary line total file_passed skipped file_failed
    incr passed $file_passed
    incr failed $file_failed
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
