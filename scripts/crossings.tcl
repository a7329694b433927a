# Runs the stress, track and convert benches at the crossings of
# signoff/crossings/rhosa_crossings.toml and gathers each bench's figure
# lines in build/crossings/figures.txt.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root tcl model.tcl]
set config signoff/crossings/rhosa_crossings.toml
set folder build/crossings
file mkdir $folder

# BENCHES
# One signoff sim for the three benches at every corner of the configuration,
# JOBS runs at a time (the first argument, every core if not given)
set jobs {}
if {$argc} {
    set jobs [list -j [lindex $argv 0]]
}
set status [catch {exec signoff sim $config stress track convert {*}$jobs >& $folder/runs.log}]
set channel [open $folder/runs.log r]
set lines [split [read $channel] \n]
close $channel
set figures [open $folder/figures.txt w]
foreach bench {stress track convert} {
    set found [lsearch -all -inline -glob $lines "$bench *:*"]
    if {$found eq {}} {
        set found "$bench: no figure; see $folder/runs.log"
    }
    puts $figures [join $found \n]
}

# signoff shortens a long figure line, and the convert deck prints more
# figures than fit, so its three judged figures are read from the decks' own
# logs
set runs build/signoff/rhosa_crossings.sim.stress+track+convert/spec/convert
set logs [lsort [glob -nocomplain $runs/*/run.log]]
if {$logs eq {}} {
    puts $figures "convert: no deck log in $runs"
    set status 1
}
foreach log $logs {
    set found [model::figures [model::read_file $log]]
    set values {}
    foreach name {error_lsb residue_lsb stress_v} {
        if {[dict exists $found $name]} {
            lappend values $name=[dict get $found $name]
        } else {
            lappend values "$name missing"
            set status 1
        }
    }
    puts $figures "convert [file tail [file dirname $log]] (deck log): [join $values {, }]"
}
close $figures
puts [exec cat $folder/figures.txt]
exit $status
